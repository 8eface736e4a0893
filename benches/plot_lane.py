#!/usr/bin/env python3
"""Plot of a lane run: the eye at the selected speculative slicer (doc/plots/lane_eye_<corner>.png).

    python3 benches/plot_lane.py RUN_DIR [--out doc/plots/lane_eye_tt.png] [--title "..."]

RUN_DIR is a lane run's folder (the 'lane' folder holding lane.txt and meas.spec). Every checked bit is
read as `unaroll_meas eye` reads it: at its slice's own clock (the rising vdd/2 crossing nearest
t_first + n UI, interpolated), plus the aperture, as the summer output minus the selected threshold
(+h1 of the P slicer after a 1, -h1 of the N slicer after a 0). Each bit's trace is drawn over +-1 UI
around its own instant; the shaded band is the eye window, and the dots mark each bit's worst point in
it, whose least gap between the 1s and the 0s is the inner eye. Draws; judges nothing.
"""
import argparse
import os

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CLOCKS = ("ck0", "ck90", "ck180", "ck270")


def read_spec(path):
    out = {}
    for line in open(path):
        if "=" in line:
            k, v = line.split("=", 1)
            out[k.strip()] = v.strip()
    return out


def rising(t, v, level):
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def worst(t, y, ta, tb, lowest):
    """The lowest (or highest) of y over [ta, tb]: its ends and every time point between, as meas/ reads."""
    inside = y[(t > ta) & (t < tb)]
    ends = np.interp([ta, tb], t, y)
    pts = np.concatenate([ends, inside])
    return float(pts.min() if lowest else pts.max())


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("run_dir")
    ap.add_argument("--out", default="doc/plots/lane_eye_tt.png")
    ap.add_argument("--title", default="")
    a = ap.parse_args()
    spec = read_spec(os.path.join(a.run_dir, "meas.spec"))
    with open(os.path.join(a.run_dir, "lane.txt")) as f:
        names = f.readline().split()
        data = np.loadtxt(f)
    col = {n: i for i, n in enumerate(names)}
    t = data[:, 0] * 1e12
    ui = float(spec["ui_ps"])
    t_first = float(spec["t_first_ps"])
    aperture = float(spec["aperture_ps"])
    half = float(spec["eye_window_ps"]) / 2
    vdd = float(spec["vdd"])
    bits = [int(c) for c in spec["bits"]]
    warm, nb = int(spec["warmup"]), int(spec["nbits"])
    edges = [rising(t, data[:, col[spec.get(c, c)]], vdd / 2) for c in CLOCKS]

    fig, ax = plt.subplots(figsize=(8, 5), dpi=100)
    tau = np.linspace(-ui, ui, 161)
    low1 = [np.inf] * 4
    high0 = [-np.inf] * 4
    marks = []
    for n in range(warm, nb):
        k = n % 4
        e = edges[k][np.argmin(abs(edges[k] - (t_first + n * ui)))]
        tn = e + aperture
        y = (data[:, col[spec[f"sum{k}p"]]] - data[:, col[spec[f"sum{k}n"]]]) * 1e3
        thr = float(spec[f"h1p_{k}"]) if bits[n - 1] else -float(spec[f"h1n_{k}"])
        ax.plot(tau, np.interp(tn + tau, t, y) - thr, color="tab:blue" if bits[n] else "tab:red", lw=0.5,
                alpha=0.5)
        z = worst(t, y, tn - half, tn + half, lowest=bool(bits[n])) - thr
        if bits[n]:
            low1[k] = min(low1[k], z)
        else:
            high0[k] = max(high0[k], z)
        marks.append(z)
    eyes = [lo - hi for lo, hi in zip(low1, high0)]
    k = int(np.argmin(eyes))
    ax.axvspan(-half, half, color="0.85", zorder=0)
    ax.plot([0] * len(marks), marks, "k.", ms=2)
    ax.axhline(low1[k], color="k", lw=0.6, ls="--")
    ax.axhline(high0[k], color="k", lw=0.6, ls="--")
    ax.set_xlabel("time from each slice's own sampling instant (ps)")
    ax.set_ylabel("summer output minus the selected threshold (mV)")
    ax.set_title(a.title or f"Inner eye at the selected slicer: {eyes[k]:.1f} mV (slice {k}), "
                            f"{nb - warm} bits, +-{half:g} ps window")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(a.out, dpi=80)
    from PIL import Image   # matplotlib's own dependency: a 64-colour palette keeps the PNG small
    Image.open(a.out).convert("RGB").quantize(64).save(a.out, optimize=True)
    print(f"plot_lane: {a.out}, eye {eyes[k]:.1f} mV (slices {' / '.join(f'{v:.1f}' for v in eyes)}) "
          f"over {nb - warm} bits")


if __name__ == "__main__":
    main()
