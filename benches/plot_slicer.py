#!/usr/bin/env python3
"""The slicer's plot for the datasheet: the h1 threshold and its steps against the code, five corners.

    python3 benches/plot_slicer.py [--out doc/plots] [--dir build/dev/slicer/plot]
    python3 benches/plot_slicer.py --results RES_tt.txt RES_ss_hot.txt ...   (outputs of
        `python3 benches/meas_slicer.py --corner C --table`, file names ending in _<corner>.txt)

Without --results it runs meas_slicer.measure with the table at every corner of the locked table, two
at a time. Draws slicer_h1.png: left, h1 (mV at the slicer input) against the code 0..63; right, the
step between adjacent codes, with the limits (<= 4 mV, >= 0) and the LSB window (1.6 to 4.0 mV).
"""
import argparse
import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun as sr  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_hot_rlo", "ss_cold", "ff_cold"]
FIG = re.compile(r"^(\w+) = (\S+)$")


def read(path):
    out = {}
    with open(path) as f:
        for line in f:
            m = FIG.match(line.strip())
            if m:
                out[m.group(1)] = float(m.group(2))
    table = [out.get(f"h1_c{c}_mv") for c in range(64)]
    if None in table:
        raise sr.RunError(f"{path}: no full h1 table (run meas_slicer.py with --table)")
    return out, table


def run_all(run_root):
    os.makedirs(run_root, exist_ok=True)
    paths, procs = [], []
    for i, c in enumerate(CORNERS):
        path = os.path.join(run_root, f"res_{c}.txt")
        cmd = [sys.executable, os.path.join(os.path.dirname(os.path.abspath(__file__)), "meas_slicer.py"),
               "--corner", c, "--table", "--dir", os.path.join(run_root, c)]
        procs.append((subprocess.Popen(cmd, stdout=open(path, "w")), path))
        if len(procs) == 2 or i == len(CORNERS) - 1:
            for p, pth in procs:
                if p.wait() != 0:
                    raise sr.RunError(f"meas_slicer.py failed for {pth}")
                paths.append(pth)
            procs = []
    return paths


def main():
    ap = argparse.ArgumentParser(description="the slicer's plot")
    ap.add_argument("--results", nargs="*")
    ap.add_argument("--dir", default=os.path.join(sr.ROOT, "build/dev/slicer/plot"))
    ap.add_argument("--out", default=os.path.join(sr.ROOT, "doc/plots"))
    a = ap.parse_args()
    paths = a.results or run_all(a.dir)
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(10, 4.5), dpi=100)
    for path in paths:
        name = re.sub(r"^.*?_((?:tt|ss_hot_rlo|ss_hot|ss_cold|ff_cold))\.txt$", r"\1", os.path.basename(path))
        figs, t = read(path)
        codes = list(range(64))
        ax1.plot(codes, t, lw=1.4, label=f"{name}: LSB {figs['h1_lsb_mv']:.2f} mV, max {t[63]:.1f} mV")
        ax2.plot(codes[1:], [t[i] - t[i - 1] for i in codes[1:]], lw=1.2, label=name)
    ax1.axhline(100, color="C3", ls="--", lw=1)
    ax1.annotate("h1_max >= 100 mV", (2, 102), color="C3", fontsize=8)
    ax1.set_xlabel("h1 code (b5..b0, s = 0)")
    ax1.set_ylabel("threshold at the slicer input (mV)")
    ax1.set_title("StrongARM + h1 network on the shared buffers: h1 threshold", fontsize=10)
    ax1.grid(alpha=0.4)
    ax1.legend(fontsize=7, loc="upper left")
    ax2.axhspan(1.6, 4.0, color="C2", alpha=0.08, label="LSB window 1.6 to 4.0 mV")
    ax2.axhline(4.0, color="C3", ls="--", lw=1)
    ax2.axhline(0.0, color="C3", ls="--", lw=1)
    ax2.set_ylim(-0.2, 4.4)
    ax2.set_xlabel("code")
    ax2.set_ylabel("step from the code below (mV)")
    ax2.set_title("steps (limit 0 to 4 mV)", fontsize=10)
    ax2.grid(alpha=0.4)
    ax2.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    os.makedirs(a.out, exist_ok=True)
    fig.savefig(os.path.join(a.out, "slicer_h1.png"))
    plt.close(fig)


if __name__ == "__main__":
    main()
