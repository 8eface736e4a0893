#!/usr/bin/env python3
"""Plot of a lane run: the eye at the selected speculative slicer (doc/plots/eye_<corner>.png).

    python3 benches/plot_lane.py RUN_DIR [--out doc/plots/eye_tt.png] [--title "..."]

RUN_DIR is a lane run's folder (the 'lane' folder holding lane.txt and meas.spec). For every checked bit
the summer output of the slice that samples it, minus the selected threshold d[n-1]*h1 (the plan's inner
eye definition), is drawn over +-1 UI around the sampling instant; the dots mark the samples that
unaroll_meas eye judges. Draws; judges nothing.
"""
import argparse
import os

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_spec(path):
    out = {}
    for line in open(path):
        if "=" in line:
            k, v = line.split("=", 1)
            out[k.strip()] = v.strip()
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("run_dir")
    ap.add_argument("--out", default="doc/plots/eye_tt.png")
    ap.add_argument("--title", default="")
    a = ap.parse_args()
    spec = read_spec(os.path.join(a.run_dir, "meas.spec"))
    with open(os.path.join(a.run_dir, "lane.txt")) as f:
        names = f.readline().split()
        data = np.loadtxt(f)
    col = {n: i for i, n in enumerate(names)}
    t = data[:, 0] * 1e12
    ui = float(spec["ui_ps"])
    t0 = float(spec["t_first_ps"]) + float(spec["aperture_ps"])
    bits = [int(c) for c in spec["bits"]]
    warm, nb = int(spec["warmup"]), int(spec["nbits"])
    fig, ax = plt.subplots(figsize=(8, 5), dpi=100)
    tau = np.linspace(-ui, ui, 161)
    ys = []
    for n in range(warm, nb):
        k = n % 4
        y = (data[:, col[spec[f"sum{k}p"]]] - data[:, col[spec[f"sum{k}n"]]]) * 1e3
        thr = float(spec[f"h1p_{k}"]) if bits[n - 1] else -float(spec[f"h1n_{k}"])
        tn = t0 + n * ui
        seg = np.interp(tn + tau, t, y) - thr
        ax.plot(tau, seg, color="tab:blue" if bits[n] else "tab:red", lw=0.5, alpha=0.5, rasterized=False)
        ys.append((bits[n], float(np.interp(tn, t, y)) - thr))
    ones = [v for b, v in ys if b]
    zeros = [v for b, v in ys if not b]
    ax.plot([0] * len(ones), ones, "k.", ms=2)
    ax.plot([0] * len(zeros), zeros, "k.", ms=2)
    eye = min(ones) - max(zeros)
    ax.axhline(min(ones), color="k", lw=0.6, ls="--")
    ax.axhline(max(zeros), color="k", lw=0.6, ls="--")
    ax.set_xlabel("time from the sampling instant (ps)")
    ax.set_ylabel("summer output minus d[n-1]*h1 (mV)")
    ax.set_title(a.title or f"Inner eye at the selected slicer: {eye:.1f} mV over {len(ys)} bits")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(a.out, dpi=80)
    from PIL import Image   # matplotlib's own dependency: a 64-colour palette keeps the PNG small
    Image.open(a.out).convert("RGB").quantize(64).save(a.out, optimize=True)
    print(f"plot_lane: {a.out}, eye {eye:.1f} mV over {len(ys)} bits")


if __name__ == "__main__":
    main()
