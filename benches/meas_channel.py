#!/usr/bin/env python3
"""The channel's figures: insertion loss at 8 GHz, and its transient pulse against its own S21.

    measure(corner, run_dir) -> {figure: value}
    python3 benches/meas_channel.py [--corner tt] [--dir build/dev/channel/meas]

Runs benches/channel_ac.sp and benches/channel_pulse.sp through spicerun in run_dir, then:
  channel_loss_db        insertion loss pad to pad between 50 ohm ports at 8 GHz, positive dB (from the
                         AC deck's .meas)
  channel_pulse_err_pct  the netlist's transient pulse response at the pads, against the inverse FFT of
                         the same circuit's AC transfer (driver, channel, 50 ohm loads) times the
                         spectrum of the same trapezoidal bit; worst sample from 0 to the end of the
                         transient, as a share of the FFT pulse's peak (limit 5 %)
  channel_h1_ratio       h1 / cursor of the transient pad pulse (cursor = its peak, h_k = k UI after)
  channel_delay_ps       time of the pad pulse's peak after the launch (the bit's centre at the source)
  channel_cursor_mv, channel_hm1_mv, channel_h1_mv, channel_h2_mv, channel_h3_mv
                         the pad pulse (differential, mV) for one symbol of 0.8 Vppd NRZ, so that the
                         pad sees sum_k (2 b_k - 1) h(t - k UI)
The FFT: the AC grid is 0 to 200 GHz in 25 MHz steps (a 40 ns period, twice the transient's 20 ns, so
the tail cannot wrap into the compared span); the inverse transform is zero-padded to a 0.5 ps grid. The
AC deck's DC point sees the coupling capacitors open; over 20 ns they are shorts (16 kHz corner), so the
DC bin is the pad-to-pad transfer's DC value, s21(0)/2 (the same circuit with the capacitors shorted).
Any missing file, bad grid or failed run raises spicerun.RunError: it is never a zero.
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import prbs  # noqa: E402
import spicerun as sr  # noqa: E402

AC_DECK = "benches/channel_ac.sp"
PULSE_DECK = "benches/channel_pulse.sp"
T_FIRST_PS = 100.0      # the pulse deck's bit starts here (its leading 50 % point at the source)
DF = 25e6               # AC grid step, Hz
FMAX = 200e9            # AC grid top, Hz
OVERSAMPLE = 5          # inverse FFT grid: 1 / (2 FMAX OVERSAMPLE) = 0.5 ps
NH = 3                  # post-cursors reported


def _check_sources(deck_text):
    """The pulse deck's source lines must be the ones prbs.py writes for T_FIRST_PS."""
    want = "\n".join(ln for ln in prbs.pulse_lines(T_FIRST_PS).splitlines() if not ln.startswith("*"))
    if want not in deck_text:
        raise sr.RunError(f"{PULSE_DECK}: its sources are not `python3 benches/prbs.py pulse "
                          f"--t-first {T_FIRST_PS:g}`")


def load_ac(run_dir):
    """(f, s21, hdrv) from channel_ac.txt, checked for the grid the FFT needs."""
    path = os.path.join(run_dir, "channel_ac.txt")
    if not os.path.exists(path):
        raise sr.RunError(f"no {path}")
    d = np.loadtxt(path)
    if d.ndim != 2 or d.shape[1] != 6:
        raise sr.RunError(f"{path}: expected 6 columns (f, s21 re im, f, hdrv re im), got {d.shape}")
    f = d[:, 0]
    n = int(round(FMAX / DF)) + 1
    if len(f) != n or abs(f[0]) > 0 or np.max(np.abs(np.diff(f) - DF)) > 1e-6 * DF:
        raise sr.RunError(f"{path}: not a 0 to {FMAX:g} Hz grid in {DF:g} Hz steps")
    s21 = d[:, 1] + 1j * d[:, 2]
    hdrv = d[:, 4] + 1j * d[:, 5]
    if not (np.all(np.isfinite(s21)) and np.all(np.isfinite(hdrv))):
        raise sr.RunError(f"{path}: non-finite values")
    return f, s21, hdrv


def load_pulse(run_dir):
    """(t, v) of the transient pad pulse, from channel_pulse.txt."""
    path = os.path.join(run_dir, "channel_pulse.txt")
    if not os.path.exists(path):
        raise sr.RunError(f"no {path}")
    d = np.loadtxt(path)
    if d.ndim != 2 or d.shape[1] != 2 or len(d) < 1000:
        raise sr.RunError(f"{path}: expected two columns of at least 1000 rows, got {d.shape}")
    if not np.all(np.isfinite(d)):
        raise sr.RunError(f"{path}: values not finite")
    d = sr.drop_repeats(d, path)
    return d[:, 0], d[:, 1]


def bit_spectrum(f, amp_diff=2 * prbs.AMP_OC_SIDE, ui=prbs.UI_PS * 1e-12, tau=prbs.EDGE_TAU_PS * 1e-12,
                 t_centre=prbs.bit_centre_ps(0, T_FIRST_PS) * 1e-12):
    """Fourier transform of the driver's one bit: a UI-wide box convolved with the derivative of the tanh
    edge, sech^2(t/tau) / (2 tau), whose transform is x / sinh(x) with x = pi^2 f tau."""
    x = np.pi ** 2 * np.asarray(f, float) * tau
    edge = np.ones_like(x)
    big = x > 700                       # sinh overflows; the edge's transform is 0 there to double precision
    mid = (x > 1e-8) & ~big
    edge[mid] = x[mid] / np.sinh(x[mid])
    edge[big] = 0.0
    return amp_diff * ui * np.sinc(f * ui) * edge * np.exp(-2j * np.pi * f * t_centre)


def fft_pulse(f, s21, hdrv):
    """The pad pulse predicted by the AC transfer: t (s), v (V, differential)."""
    h = hdrv.copy()
    h[0] = s21[0].real / 2          # DC bin: the coupling capacitors as shorts (see the module text)
    y = h * bit_spectrum(f)
    n = 2 * (len(f) - 1) * OVERSAMPLE
    v = np.fft.irfft(y, n) * n * DF
    t = np.arange(n) / (n * DF)
    return t, v


def cursors(t, v, ui=prbs.UI_PS * 1e-12):
    """Peak (cursor) time and value, and v at the peak + k UI for k = -1 .. NH."""
    k = int(np.argmax(v))
    if 0 < k < len(v) - 1:          # parabolic refinement of the peak between samples
        a, b, c = v[k - 1], v[k], v[k + 1]
        den = a - 2 * b + c
        dk = 0.5 * (a - c) / den if den != 0 else 0.0
        tp = t[k] + dk * (t[k + 1] - t[k])
    else:
        tp = t[k]
    taps = {j: float(np.interp(tp + j * ui, t, v)) for j in range(-1, NH + 1)}
    return tp, taps


def compare(run_dir):
    """The figures from the run folder's data files (no simulation)."""
    f, s21, hdrv = load_ac(run_dir)
    t_tr, v_tr = load_pulse(run_dir)
    t_ff, v_ff = fft_pulse(f, s21, hdrv)
    span = t_ff <= t_tr[-1]
    err = np.interp(t_ff[span], t_tr, v_tr) - v_ff[span]
    peak = float(np.max(v_ff))
    worst = int(np.argmax(np.abs(err)))
    tp, taps = cursors(t_tr, v_tr)
    launch = prbs.bit_centre_ps(0, T_FIRST_PS) * 1e-12
    out = {
        "channel_pulse_err_pct": 100 * float(np.abs(err[worst])) / peak,
        "channel_pulse_err_at_ps": float(t_ff[span][worst]) * 1e12,
        "channel_h1_ratio": taps[1] / taps[0],
        "channel_delay_ps": float(tp - launch) * 1e12,
        "channel_cursor_mv": 1e3 * taps[0],
        "channel_hm1_mv": 1e3 * taps[-1],
    }
    for j in range(1, NH + 1):
        out[f"channel_h{j}_mv"] = 1e3 * taps[j]
    return out


def measure(corner, run_dir):
    """Run the channel's decks at this corner in run_dir and return the channel's figures."""
    run_dir = os.path.abspath(run_dir)
    if not os.path.exists(os.path.join(run_dir, "header.spice")):
        sr.prepare(run_dir, corner)
    for name in ("channel_ac.txt", "channel_pulse.txt"):   # no stale data can stand in for a run
        p = os.path.join(run_dir, name)
        if os.path.exists(p):
            os.remove(p)
    ac = sr.run(sr.read_deck(AC_DECK), run_dir, name="channel_ac", expect=["channel_loss_db"])
    pulse_text = sr.read_deck(PULSE_DECK)
    _check_sources(pulse_text)
    sr.run(pulse_text, run_dir, name="channel_pulse", expect=["pad_pulse_peak_mv"])
    figs = {"channel_loss_db": ac["channel_loss_db"]}
    figs.update(compare(run_dir))
    return figs


def main():
    ap = argparse.ArgumentParser(description="the channel's figures at one corner")
    ap.add_argument("--corner", default=None)
    ap.add_argument("--dir", default=os.path.join(sr.ROOT, "build/dev/channel/meas"))
    a = ap.parse_args()
    corner = sr.Corner(a.corner)
    try:
        figs = measure(corner, a.dir)
    except sr.RunError as e:
        sr.eprint("FAILED:", e)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
