#!/usr/bin/env python3
"""The channel's two plots for the datasheet, from a fresh run of its decks.

    python3 benches/plot_channel.py [--dir build/dev/channel/plot] [--out doc/plots]

Runs meas_channel.measure at tt (the channel carries no corner spread) and draws
    channel_loss.png   |S21| pad to pad between 50 ohm ports, 0 to 20 GHz, 8 GHz marked
    channel_pulse.png  the pad pulse of one bit at 0.8 Vppd: transient against the inverse FFT of S21
"""
import argparse
import os
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import meas_channel as mc  # noqa: E402
import prbs  # noqa: E402
import spicerun as sr  # noqa: E402

SIZE = (8, 5)   # inches at 100 dpi: 800 x 500 px


def plot_loss(f, s21, figs, path):
    fig, ax = plt.subplots(figsize=SIZE, dpi=100)
    keep = f <= 20e9
    db = 20 * np.log10(np.abs(s21[keep]))
    ax.plot(f[keep] / 1e9, db, lw=1.6, color="C0", label="|S21|, pad to pad, 50 ohm ports")
    il8 = figs["channel_loss_db"]
    ax.axvline(8, color="0.5", ls="--", lw=1)
    ax.plot([8], [-il8], "o", color="C3")
    ax.annotate(f"8 GHz (Nyquist): -{il8:.2f} dB", (8, -il8), xytext=(9.0, -il8 + 4),
                arrowprops=dict(arrowstyle="-", color="0.4"), color="C3")
    ax.axhspan(-16.5, -15.5, xmin=0, xmax=1, color="C3", alpha=0.08, label="limit at 8 GHz: 15.5 to 16.5 dB")
    ax.set_xlim(0, 20)
    ax.set_ylim(min(db.min(), -45) - 2, 2)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("dB")
    ax.set_title("Unaroll channel: insertion loss (stripline, two vias, 150 fF pads)")
    ax.grid(alpha=0.4)
    ax.legend(loc="upper right")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_pulse(t_tr, v_tr, t_ff, v_ff, figs, path):
    fig, ax = plt.subplots(figsize=SIZE, dpi=100)
    launch = prbs.bit_centre_ps(0, mc.T_FIRST_PS)
    ax.plot((t_ff - 0) * 1e12 - launch, v_ff * 1e3, lw=3.0, color="C1", alpha=0.5, label="inverse FFT of S21 (AC)")
    ax.plot(t_tr * 1e12 - launch, v_tr * 1e3, lw=1.2, color="C0", label="transient (netlist)")
    d = figs["channel_delay_ps"]
    ui = prbs.UI_PS
    for k in range(-1, 4):
        name = {0: "cursor", -1: "h-1"}.get(k, f"h{k}")
        key = {0: "channel_cursor_mv", -1: "channel_hm1_mv"}.get(k, f"channel_h{k}_mv")
        ax.plot([d + k * ui], [figs[key]], "o", color="C3", ms=4)
        ax.annotate(f"{name} {figs[key]:.0f}", (d + k * ui, figs[key]), xytext=(4, 6),
                    textcoords="offset points", fontsize=8, color="C3")
    ax.set_xlim(d - 4 * ui, d + 14 * ui)
    ax.set_xlabel("time after the launch (bit centre at the source), ps")
    ax.set_ylabel("pad voltage, differential (mV)")
    ax.set_title(f"Pad pulse, one 62.5 ps bit at 0.8 Vppd: delay {d:.0f} ps, "
                 f"h1/cursor {figs['channel_h1_ratio']:.2f}, "
                 f"worst difference {figs['channel_pulse_err_pct']:.3f} % of peak", fontsize=10)
    ax.grid(alpha=0.4)
    ax.legend(loc="upper right")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main():
    ap = argparse.ArgumentParser(description="the channel's plots")
    ap.add_argument("--dir", default=os.path.join(sr.ROOT, "build/dev/channel/plot"))
    ap.add_argument("--out", default=os.path.join(sr.ROOT, "doc/plots"))
    a = ap.parse_args()
    try:
        figs = mc.measure(sr.Corner("tt"), a.dir)
        f, s21, hdrv = mc.load_ac(a.dir)
        t_tr, v_tr = mc.load_pulse(a.dir)
    except sr.RunError as e:
        sr.eprint("FAILED:", e)
        return 1
    t_ff, v_ff = mc.fft_pulse(f, s21, hdrv)
    os.makedirs(a.out, exist_ok=True)
    plot_loss(f, s21, figs, os.path.join(a.out, "channel_loss.png"))
    plot_pulse(t_tr, v_tr, t_ff, v_ff, figs, os.path.join(a.out, "channel_pulse.png"))
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
