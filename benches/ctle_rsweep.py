#!/usr/bin/env python3
"""Design review R5: does the corner set bracket the CTLE's gain spread?

The CTLE's common-mode servo sets its tails to put 2/7 vdd on the loads, so gm*RL follows the pair's gm/Id
and vdd rather than R, while its zero (Rs/2 with Cs) still moves with R and C. This sweep runs benches/ctle_ac.sp
at code 7 only (AC, four summers loading the outputs) at rscale 0.8 and 1.2 for every process (tt, ss,
ff) and temperature (0, 25, 105 C), each process at its own supply and capacitor spread as in the locked
corners (tt 0.70 V, C x1.0; ss 0.665 V, C x1.1; ff 0.735 V, C x0.9), and then at the five locked corners.
It prints one row per run (peaking at 8 GHz over DC, DC gain, gain at 4 GHz: the cursor gain), and
the extremes of the sweep against those of the locked corners:

    rsweep_peak_min_db, rsweep_peak_max_db       over the 18 sweep points
    corners_peak_min_db, corners_peak_max_db     over the five locked corners
    (likewise _dc_ and _g4_)

    python3 benches/ctle_rsweep.py [--jobs 2] [--dir build/dev/ctle/rsweep]

Every run goes through spicerun; a failed run stops the sweep with a non-zero exit.
"""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun as sr  # noqa: E402

PROCESS = {"tt": (0.70, 1.0), "ss": (0.665, 1.1), "ff": (0.735, 0.9)}   # vdd, cscale
TEMPS = (0, 25, 105)
RSCALES = (0.8, 1.2)
CORNERS = ("tt", "ss_hot", "ss_hot_rlo", "ss_cold", "ff_cold")
FIGS = ("ctle_peak_c7_db", "ctle_dc_c7_db", "ctle_g4_c7_db")


def code7_deck():
    text = sr.read_deck("benches/ctle_ac.sp")
    loop = "foreach code 0 1 2 3 4 5 6 7"
    if loop not in text:
        raise sr.RunError("benches/ctle_ac.sp has no code loop to restrict to code 7")
    return text.replace(loop, "foreach code 7")


def run_one(label, corner, base):
    d = sr.prepare(os.path.join(base, label), corner)
    f = sr.run(code7_deck(), d, name="ctle_ac7", expect=FIGS)
    return label, corner, f


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (at most 2 on a shared machine)")
    ap.add_argument("--dir", default=os.path.join(sr.ROOT, "build/dev/ctle/rsweep"))
    a = ap.parse_args()
    base = os.path.abspath(a.dir)
    jobs = []
    for proc, (vdd, cs) in PROCESS.items():
        for t in TEMPS:
            for rs in RSCALES:
                c = sr.Corner("tt", {"process": proc, "vdd": vdd, "temp": t, "rscale": rs, "cscale": cs})
                jobs.append((f"{proc}_{t}C_r{rs:g}", c))
    for name in CORNERS:
        jobs.append((f"corner_{name}", sr.Corner(name)))
    try:
        with ThreadPoolExecutor(max_workers=max(1, min(a.jobs, 2))) as ex:
            res = list(ex.map(lambda j: run_one(j[0], j[1], base), jobs))
    except sr.RunError as e:
        sr.eprint("FAILED:", e)
        return 1
    print(f"{'run':<26}{'process':>8}{'vdd':>7}{'temp':>6}{'rscale':>7}{'cscale':>7}"
          f"{'peak dB':>9}{'DC dB':>8}{'4GHz dB':>9}")
    sweep, corners = [], []
    for label, c, f in res:
        row = (f["ctle_peak_c7_db"], f["ctle_dc_c7_db"], f["ctle_g4_c7_db"])
        (corners if label.startswith("corner_") else sweep).append(row)
        print(f"{label:<26}{c.process:>8}{c.vdd:>7.3f}{c.temp:>6g}{c.params['rscale']:>7.2f}"
              f"{c.params['cscale']:>7.2f}{row[0]:>9.2f}{row[1]:>8.2f}{row[2]:>9.2f}")
    for i, key in enumerate(("peak", "dc", "g4")):
        print(f"rsweep_{key}_min_db = {min(r[i] for r in sweep):.4g}")
        print(f"rsweep_{key}_max_db = {max(r[i] for r in sweep):.4g}")
        print(f"corners_{key}_min_db = {min(r[i] for r in corners):.4g}")
        print(f"corners_{key}_max_db = {max(r[i] for r in corners):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
