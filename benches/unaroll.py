#!/usr/bin/env python3
"""The Unaroll bench script: one script serves the benches of signoff/unaroll.toml.

    python3 benches/unaroll.py blocks        # under signoff: every block at this corner
                                             # (--parts ctle,summer,... while designing: some of them)
    python3 benches/unaroll.py mismatch      # under signoff: every slicer's offset before and after trim,
                                             # 16 fixed seeds (benches/mismatch.py)
    python3 benches/unaroll.py lane          # under signoff: the whole transistor lane at this corner
    python3 benches/unaroll.py mux           # under signoff: the mux-latch's delays (benches/mux.sp)
    python3 benches/unaroll.py cal           # under signoff: the CTLE's calibration isolation (benches/ctle_cal.sp)
    python3 benches/unaroll.py deck DECK [--corner tt] [--at name=value,...] [--dir DIR]
                                             # while designing: one deck at one corner, figures printed

Under signoff the corner comes from SIGNOFF_* and the run folder is $SIGNOFF_DIR. Figures are printed
as 'name = number' on stdout; everything else goes to stderr. Any failed simulation exits non-zero.
"""
import argparse
import os
import sys

# one core a run: the machine is shared (NumPy's linear algebra, in the model's fits)
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun as sr  # noqa: E402


parse_at = sr.parse_at


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("mode", choices=["blocks", "mismatch", "lane", "mux", "cal", "deck"])
    ap.add_argument("deck", nargs="?")
    ap.add_argument("--corner", default=None)
    ap.add_argument("--at", default="")
    ap.add_argument("--dir", default=None)
    ap.add_argument("--bits", type=int, default=None, help="lane only, while designing: a shorter run")
    ap.add_argument("--parts", default="", help="blocks only, while designing: some parts, e.g. ctle,summer,rx")
    a = ap.parse_args()
    corner = sr.Corner(a.corner, parse_at(a.at))
    run_dir = a.dir or os.environ.get("SIGNOFF_DIR") or os.path.join(
        sr.ROOT, "build/dev", (os.path.basename(a.deck or a.mode).replace(".sp", "")) + "-" + corner.name)
    run_dir = os.path.abspath(run_dir)
    sr.prepare(run_dir, corner)
    try:
        if a.mode == "deck":
            figs = sr.run(sr.read_deck(a.deck), run_dir, name=os.path.basename(a.deck).replace(".sp", ""))
            for k, v in figs.items():
                print(f"{k} = {v:.6g}")
        elif a.mode == "blocks":
            import blocks
            if a.parts and corner.under_signoff:
                raise SystemExit("--parts is for designing only; the signed-off bench runs every part")
            blocks.main(corner, run_dir, [p for p in a.parts.split(",") if p] or None)
        elif a.mode == "mismatch":
            import mismatch
            mismatch.main(corner, run_dir)
        elif a.mode in ("mux", "cal"):
            import meas_ctle
            import meas_digital
            fn = meas_digital.mux if a.mode == "mux" else meas_ctle.measure_cal
            for k, v in fn(corner, run_dir).items():
                print(f"{k} = {v:.6g}")
        elif a.mode == "lane":
            import lane
            if a.bits and corner.under_signoff:
                raise SystemExit("--bits is for designing only; the signed-off lane runs its full count")
            lane.main(corner, run_dir, **({"nbits": a.bits} if a.bits else {}))
    except sr.RunError as e:
        sr.eprint("FAILED:", e)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
