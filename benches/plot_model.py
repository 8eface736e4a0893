#!/usr/bin/env python3
"""Plots of a model run: the bathtub (unaroll_model ... --bathtub FILE) and the training trace (--trace FILE).

    python3 benches/plot_model.py --bathtub B.txt --trace T.txt --label "tt, CTLE code 5" \\
        --out-bathtub doc/plots/model_bathtub_tt.png --out-trace doc/plots/model_training_tt.png
"""
import argparse
import sys

import numpy as np


def read(path, columns):
    try:
        d = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        sys.exit(f"plot_model: {path}: {e}")
    if d.shape[1] != columns or len(d) < 2:
        sys.exit(f"plot_model: {path}: {d.shape[1]} columns, not {columns}")
    return d


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--bathtub", required=True)
    ap.add_argument("--trace", required=True)
    ap.add_argument("--label", required=True, help="corner and code, and the run, for the titles")
    ap.add_argument("--out-bathtub", required=True)
    ap.add_argument("--out-trace", required=True)
    a = ap.parse_args()
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    b = read(a.bathtub, 3)
    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    ax.plot(b[:, 0], b[:, 1], label="PRBS7")
    ax.plot(b[:, 0], b[:, 2], label="PRBS31")
    ax.axhline(-12, color="grey", lw=0.8, ls="--")
    ax.set_ylim(-16, 0)
    ax.set_xlabel("sampling offset from the eye centre (ps)")
    ax.set_ylabel("log10 BER (estimate)")
    ax.set_title(f"Model bathtub, {a.label}", fontsize=9)
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(a.out_bathtub)

    t = read(a.trace, 19)
    fig, axs = plt.subplots(3, 1, figsize=(5.5, 5.0), dpi=100, sharex=True)
    w = t[:, 0]
    for i, name in enumerate(["s0p", "s0n", "s1p", "s1n", "s2p", "s2n", "s3p", "s3n", "err"]):
        axs[0].plot(w, t[:, 10 + i], lw=0.8, label=name)
    axs[0].set_ylabel("trim code")
    axs[0].legend(fontsize=6, ncol=5)
    axs[1].plot(w, t[:, 6], label="h1")
    axs[1].plot(w, t[:, 7], label="h2")
    axs[1].plot(w, t[:, 8], label="h3")
    axs[1].set_ylabel("tap code")
    axs[1].legend(fontsize=7)
    axs[2].plot(w, t[:, 9], label="T")
    axs[2].plot(w, t[:, 4] * t[:, 9].max(), lw=0.8, ls="--", label="trained")
    axs[2].set_ylabel("threshold code")
    axs[2].set_xlabel("word clocks after reset")
    axs[2].legend(fontsize=7)
    axs[0].set_title(f"Model training, {a.label}", fontsize=9)
    for x in axs:
        x.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(a.out_trace)


if __name__ == "__main__":
    main()
