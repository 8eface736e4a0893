#!/usr/bin/env python3
"""The slicer's figures: StrongARM (spice/strongarm.sp) with its threshold and trim DACs.

    measure(corner, run_dir, table=None, n_table=None, err_mv=None)   -> {figure: value}
    h1_table(corner, run_dir, n_table=None)  -> [h1 in mV at h1 code 0..63] of the P slicer (s = 0); a
                                  list given as n_table is filled with the N slicer's table (s = 1), the
                                  magnitude of its threshold -h1 at each code, from the same run
    err_table(dac, trips)      -> the error threshold in mV at codes 0..255, from the error slicer as
                                  rx has it (benches/errslice_dac.sp) and the StrongARM's trip curve
    aperture(corner, run_dir)  -> the StrongARM's effective sampling instant after clk's 50 % rise, ps
    clk_q(corner, run_dir)     -> the StrongARM's clock to SR output and its kickback
    python3 benches/meas_slicer.py [--corner tt] [--at k=v,...] [--dir DIR] [--aperture] [--table]

How a trip point is measured (the input differential at which outp decides 1 half of the time):
  1. The DACs are solved at DC (their codes are static in the lane), each code pin behind 1 kohm:
     benches/slicer_dac.sp, the h1 path as rx has it (its one code-buffer set loaded by the eight
     networks), prints thp/thn of slice 0's P slicer (s = 0) and N slicer (s = 1) at every h1 code
     0..63 and of the P slicer at trim +63 and -63 (h1 code 0); benches/errslice_dac.sp, the error
     slicer as rx has it, prints its thp/thn at the error codes 64, 128, 192, 255 and each bit's step.
  2. benches/slicer_trip.sp clocks the StrongARM at 4 GHz with its threshold nodes held at those levels
     behind the DACs' output impedance, and bisects a DC differential input, one clock cycle a trial,
     to 0.1 mV: 8 trials over +-25.6 mV around 1.52 x (thp - thn) for the h1 and trim points, 10 over
     +-102.4 mV around 1.45 x (thp - thn) for the error codes. A bisection that ends at the edge of its
     range raises: the point lies outside it and is not a number.
  3. Trip points are measured at h1 codes 0, 16, 32, 48, 63 and at 128, 192, 255 (s = 0), at h1 codes
     16, 32, 48, 63 of the N slicer (s = 1), and at trim +-63 (h1 code 0). The threshold at every other
     h1 code of either sign is the measured trip-point curve (monotone cubic in thp - thn through the
     measured points of both signs) at that code's DC thp - thn: the DAC's steps come exactly from the
     DC solve, the StrongARM's gain from its measured curve. (With the real DACs in the transient
     instead, code 63 came out within 0.15 mV at tt, ss_hot, ff_cold.)
Figures (the h1 rows take the worse of the P and N slicers):
  h1_zero_mv       |threshold| at code 0                         h1_max_mv       threshold at code 63
  h1_step_max_mv   largest step between adjacent codes 0..63     h1_step_min_mv  smallest such step
  err_thr_max_mv   threshold at code 255                         err_thr_inl_pct worst |deviation| at
                   128, 192, 255 from the line through 0 with code 64's slope, % of the value
  trim_range_mv    the lesser reach of trim +63 and -63 from trim 0 (h1 code 0)
  sa_clk_q_ps      clk 50 % to SR output 50 %, 10 mV input, worst output and edge, at the slicer's load
                   (its mux-latch, pair_wire; benches/slicer_clkq.sp)
and as extra figures the same four h1 figures of each slicer (h1p_..., h1n_...), h1_lsb_mv (P: h1 at
63 / 63), h1_sign_mismatch_mv (thp - thn at s = 1, code 63, plus that at s = 0), err_thr_c128_mv,
err_thr_c192_mv, err_thr_inlK_pct (signed), trim_pos_mv, trim_neg_mv, trim_lsb_mv, thr_cm_v (thp/thn
common mode at code 0), dac_uw (a slicer's share of the h1 path: its buffers, networks and trimdacs, from
vdd and from the code sources, over eight), sa_clk_q_1mv_ps,
sa_uw (StrongARM supply, 4 GHz, alternating data), sa_kick_mv and sa_kick_cm_mv (peak kickback at the
inputs behind the summer's output, differential and common mode).
Any failed run, failed measure, missing figure or bisection out of range raises spicerun.RunError.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun as sr  # noqa: E402

DAC_DECK = "benches/slicer_dac.sp"
TRIP_DECK = "benches/slicer_trip.sp"
CLKQ_DECK = "benches/slicer_clkq.sp"
APER_DECK = "benches/slicer_aperture.sp"
ERR_DECK = "benches/errslice_dac.sp"
ERR_BITS = [1 << j for j in range(8)]

PER = 250e-12            # 4 GHz
T0 = 100e-12             # first clock edge (0 %); edges of 18 ps, 50 % at +9 ps
WIN = (140e-12, 220e-12)  # update window after each edge: reset phase, SR latch holding
# bisection ranges and trials: start at K x (thp - thn) (the pairs' fin ratio is 1.5; the measured gain
# is 1.45 to 1.6 over the corners and codes), range +-S, N trials, last step S / 2^N = 0.1 mV
SMALL = (1.52, 25.6e-3, 8)    # h1 and trim points, |thr| < 150 mV
LARGE = (1.45, 102.4e-3, 10)  # error codes 128, 192, 255
H1_POINTS = [0, 16, 32, 48, 63]
N1_POINTS = ["n16", "n32", "n48", "n63"]     # the N slicer's measured codes; its code 0 is near P's


def _need(figs, names, what):
    miss = [n for n in names if n not in figs]
    if miss:
        raise sr.RunError(f"{what}: no figure {', '.join(miss[:5])}")


def run_dac(run_dir):
    """thp/thn (V) from the DACs' DC solves: keys 0..63 (P slicer), 'n0'..'n63' (N slicer), 'tp63',
    'tn63' (P slicer's trim) from the h1 path (DAC_DECK); 'e64', 'e128', 'e192', 'e255' from the error
    slicer (ERR_DECK), whose figures stand under 'err_figs' for err_table."""
    figs = sr.run(sr.read_deck(DAC_DECK), run_dir, name="slicer_dac")
    keys = list(range(64)) + [f"n{c}" for c in range(64)] + ["tp63", "tn63"]
    _need(figs, [f"thp_{k}" for k in keys] + [f"thn_{k}" for k in keys] + ["dac_idd_ua"], DAC_DECK)
    out = {k: (figs[f"thp_{k}"], figs[f"thn_{k}"]) for k in keys}
    out["idd_ua"] = figs["dac_idd_ua"]
    err = sr.run(sr.read_deck(ERR_DECK), run_dir, name="errslice_dac")
    ekeys = ["e64", "e128", "e192", "e255"]
    _need(err, [f"dv_e{k}_mv" for k in [0] + ERR_BITS + [255]] + [f"th{s}_{k}" for s in "pn" for k in ekeys],
          ERR_DECK)
    out.update({k: (err[f"thp_{k}"], err[f"thn_{k}"]) for k in ekeys})
    out["err_figs"] = err
    return out


def pwl_steps(pts):
    """A pwl source's text for levels (t, v): the first level from time 0, each next one from its t on, by
    a 2 ps step."""
    txt = [f"0 {pts[0][1]:.9g}"]
    last = pts[0][1]
    for t, v in pts[1:]:
        txt.append(f"{t:.9g} {last:.9g} {t + 2e-12:.9g} {v:.9g}")
        last = v
    return "pwl(" + " ".join(txt) + ")"


def pwl_through(pts):
    """A pwl source's text from 0 at time 0 through the points (t, v); a plain 0 when there are none."""
    return "pwl(0 0 " + " ".join(f"{t:.9g} {v:.9g}" for t, v in pts) + ")" if pts else "0"


def _trip_stim(points):
    """Stimulus include for slicer_trip.sp. points: [(thp, thn, guess, S, N)]. Returns (text, reads),
    reads[i] = (acc meas name, outp meas name, guess, S, N) for point i."""
    vtp, vtn, vg, rst, stp, meas, reads = [], [], [], [], [], [], []
    edge = 0
    for i, (p, n, g, s, ntr) in enumerate(points):
        e_first = T0 + edge * PER
        if i == 0:
            vtp.append((0.0, p)); vtn.append((0.0, n)); vg.append((0.0, g))
        else:
            # the previous segment's last window: levels and acc move to this segment's
            w0 = e_first - PER + WIN[0]
            vtp.append((w0, p)); vtn.append((w0, n)); vg.append((w0, g))
            rst += [(w0, 0), (w0 + 2e-12, 1), (e_first - PER + WIN[1] - 2e-12, 1), (e_first - PER + WIN[1], 0)]
        for j in range(1, ntr):            # windows after trials 1..N-1
            e = e_first + (j - 1) * PER
            a, b = e + WIN[0], e + WIN[1]
            amp = (s / 2 ** j) / (b - a - 4e-12)   # V/s: the ramp's area is S/2^j
            stp += [(a, 0), (a + 4e-12, amp), (b - 4e-12, amp), (b, 0)]
        e_last = e_first + (ntr - 1) * PER
        meas.append(f".meas tran acc{i} find v(acc) at={e_last + 100e-12:.6g}")
        meas.append(f".meas tran out{i} find v(outp) at={e_last + 130e-12:.6g}")
        reads.append((f"acc{i}", f"out{i}", g, s, ntr))
        edge += ntr

    lines = ["* written by benches/meas_slicer.py: levels, bisection start, reset and step windows",
             "Vvtp vtp 0 " + pwl_steps(vtp), "Vvtn vtn 0 " + pwl_steps(vtn), "Vvg vg 0 " + pwl_steps(vg),
             "Vrst rst 0 " + pwl_through(rst), "Vstp stp 0 " + pwl_through(stp),
             f".param tstop={T0 + edge * PER:.6g}", f".ic v(acc)={points[0][2]:.9g}"] + meas
    return "\n".join(lines) + "\n", reads


def run_trip(run_dir, points, vdd, name="slicer_trip"):
    """Trip points (V) of the StrongARM at each (thp, thn, guess, S, N); vdd of the corner (V)."""
    text, reads = _trip_stim(points)
    with open(os.path.join(run_dir, "trip_stim.spice"), "w") as f:
        f.write(text)
    figs = sr.run(sr.read_deck(TRIP_DECK), run_dir, name=name)
    out = []
    for (acc, dec, g, s, ntr), pt in zip(reads, points):
        _need(figs, [acc, dec], TRIP_DECK)
        d = figs[dec]
        if not (d < 0.2 * vdd or d > 0.8 * vdd):
            raise sr.RunError(f"{TRIP_DECK}: point {pt}: last decision unresolved (outp = {d:.3f} V)")
        x = figs[acc] + (-1 if d > vdd / 2 else 1) * s / 2 ** ntr
        if abs(x - g) > s - 2 * s / 2 ** ntr:
            raise sr.RunError(f"{TRIP_DECK}: point {pt}: bisection ended at its range's edge "
                              f"({x * 1e3:.2f} mV, range {g * 1e3:.1f} +- {s * 1e3:.1f} mV)")
        out.append(x)
    return out


def _pchip(x, y, xq):
    """Monotone cubic (Fritsch-Carlson) through (x, y), x increasing."""
    x, y, xq = np.asarray(x, float), np.asarray(y, float), np.asarray(xq, float)
    h = np.diff(x)
    dl = np.diff(y) / h
    m = np.zeros_like(x)
    for i in range(1, len(x) - 1):
        if dl[i - 1] * dl[i] > 0:
            w1, w2 = 2 * h[i] + h[i - 1], h[i] + 2 * h[i - 1]
            m[i] = (w1 + w2) / (w1 / dl[i - 1] + w2 / dl[i])
    m[0], m[-1] = dl[0], dl[-1]
    i = np.clip(np.searchsorted(x, xq) - 1, 0, len(x) - 2)
    t = (xq - x[i]) / h[i]
    h00, h10 = 2 * t ** 3 - 3 * t ** 2 + 1, t ** 3 - 2 * t ** 2 + t
    h01, h11 = -2 * t ** 3 + 3 * t ** 2, t ** 3 - t ** 2
    return h00 * y[i] + h10 * h[i] * m[i] + h01 * y[i + 1] + h11 * h[i] * m[i + 1]


def _point(dac, key, rng):
    p, n = dac[key]
    k, s, ntr = rng
    return (p, n, k * (p - n), s, ntr)


def _h1_curves(dac, trips):
    """Thresholds (V) at h1 codes 0..63 of the P slicer and the N slicer (the N slicer's as the
    magnitude of its negative threshold), and at the error DAC's code 64, from one curve in thp - thn
    through the measured points of both signs and code 128."""
    keys = list(reversed(N1_POINTS)) + H1_POINTS + ["e128"]
    x = [dac[k][0] - dac[k][1] for k in keys]
    y = [trips[k] for k in keys]
    if np.any(np.diff(x) <= 0):
        raise sr.RunError(f"{DAC_DECK}: thp - thn not increasing over codes {keys}: {x}")
    p = _pchip(x, y, [dac[c][0] - dac[c][1] for c in range(64)] + [dac["e64"][0] - dac["e64"][1]])
    n = -_pchip(x, y, [dac[f"n{c}"][0] - dac[f"n{c}"][1] for c in range(64)])
    for k in H1_POINTS:                    # measured codes keep their measured value
        p[k] = trips[k]
    for k in N1_POINTS:
        n[int(k[1:])] = -trips[k]
    return p, n


def _measure_trips(corner, run_dir, with_err=True):
    dac = run_dac(run_dir)
    keys = H1_POINTS + N1_POINTS + ["e128"]
    if with_err:
        keys += ["tp63", "tn63", "e192", "e255"]
    pts = [_point(dac, k, LARGE if str(k).startswith("e") else SMALL) for k in keys]
    res = run_trip(run_dir, pts, corner.vdd)
    return dac, dict(zip(keys, res))


def h1_table(corner, run_dir, n_table=None):
    """h1 in mV at every h1 code 0..63 of the P slicer (s = 0) at this corner; a list given as n_table
    receives the N slicer's (s = 1) from the same run."""
    dac, trips = _measure_trips(corner, run_dir, with_err=False)
    p, n = _h1_curves(dac, trips)
    if n_table is not None:
        n_table[:] = [float(v) * 1e3 for v in n]
    return [float(v) * 1e3 for v in p[:64]]


def _h1_figures(t):
    """The four h1 figures of one slicer's table (mV, codes 0..63)."""
    steps = np.diff(t[:64])
    return {"zero_mv": abs(t[0]), "max_mv": t[63], "step_max_mv": float(steps.max()),
            "step_min_mv": float(steps.min())}


def err_table(dac, trips):
    """The error threshold (mV at the slicer input) at magnitude codes 0..255, sign 0, from the error
    slicer's own threshold nodes (benches/errslice_dac.sp, run by run_dac): thp - thn at code 0 plus the
    step of each bit set, each bit's step measured alone, through the StrongARM's trip curve (the measured
    points of both signs up to code 255). Returns the table and its figures: err_thr_zero_mv (code 0) and
    err_sum_miss_mv, the sum of the steps at 255 against code 255 solved whole, at the slicer input."""
    figs = dac["err_figs"]
    d0 = figs["dv_e0_mv"] * 1e-3
    steps = [figs[f"dv_e{b}_mv"] * 1e-3 - d0 for b in ERR_BITS]
    dv = [d0 + sum(st for j, st in enumerate(steps) if (m >> j) & 1) for m in range(256)]
    keys = list(reversed(N1_POINTS)) + H1_POINTS + ["e128", "e192", "e255"]
    x = [dac[k][0] - dac[k][1] for k in keys]
    y = [trips[k] for k in keys]
    if np.any(np.diff(x) <= 0):
        raise sr.RunError(f"{DAC_DECK}: thp - thn not increasing over codes {keys}: {x}")
    table = _pchip(x, y, dv) * 1e3
    whole = float(_pchip(x, y, [figs["dv_e255_mv"] * 1e-3])[0]) * 1e3
    return [float(v) for v in table], {"err_thr_zero_mv": float(table[0]), "err_sum_miss_mv": table[255] - whole}


def measure(corner, run_dir, table=None, n_table=None, err_mv=None):
    """The blocks bench's slicer figures; lists given as table and n_table receive the h1 tables (mV,
    codes 0..63) of the P and N slicers, and one given as err_mv the error threshold's table (err_table,
    mV, codes 0..255)."""
    dac, trips = _measure_trips(corner, run_dir)
    tp, tn = _h1_curves(dac, trips)
    tp, tn = tp * 1e3, tn * 1e3              # mV; P codes 0..63 and the error DAC's 64, N codes 0..63
    if table is not None:
        table[:] = [float(v) for v in tp[:64]]
    if n_table is not None:
        n_table[:] = [float(v) for v in tn]
    f = {}
    if err_mv is not None:
        err_mv[:], ef = err_table(dac, trips)
        f.update(ef)
    fp, fn = _h1_figures(tp), _h1_figures(tn)
    f["h1_zero_mv"] = max(fp["zero_mv"], fn["zero_mv"])
    f["h1_max_mv"] = min(fp["max_mv"], fn["max_mv"])
    f["h1_step_max_mv"] = max(fp["step_max_mv"], fn["step_max_mv"])
    f["h1_step_min_mv"] = min(fp["step_min_mv"], fn["step_min_mv"])
    for side, fs in (("h1p", fp), ("h1n", fn)):
        for k, v in fs.items():
            f[f"{side}_{k}"] = v
    f["h1_lsb_mv"] = (tp[63] - tp[0]) / 63
    # the N slicer's DAC (s = 1) at code 63 against the P slicer's: the DC mirror error, mV of thp - thn
    f["h1_sign_mismatch_mv"] = ((dac["n63"][0] - dac["n63"][1]) + (dac[63][0] - dac[63][1])) * 1e3
    slope = tp[64] / 64
    inl = {}
    for c in (128, 192, 255):
        v = trips[f"e{c}"] * 1e3
        f[f"err_thr_c{c}_mv"] = v
        inl[c] = (v - slope * c) / v * 100
        f[f"err_thr_inl{c}_pct"] = inl[c]
    f["err_thr_max_mv"] = f.pop("err_thr_c255_mv")
    f["err_thr_inl_pct"] = max(abs(v) for v in inl.values())
    f["trim_pos_mv"] = (trips["tp63"] - trips[0]) * 1e3
    f["trim_neg_mv"] = (trips[0] - trips["tn63"]) * 1e3
    f["trim_range_mv"] = min(f["trim_pos_mv"], f["trim_neg_mv"])
    f["trim_lsb_mv"] = max(f["trim_pos_mv"], f["trim_neg_mv"]) / 63
    f["thr_cm_v"] = (dac[0][0] + dac[0][1]) / 2
    vdd = corner.vdd
    f["dac_uw"] = dac["idd_ua"] * vdd    # a slicer's share of the h1 path, from vdd and the code sources
    f.update(clk_q(corner, run_dir))
    return f


def clk_q(corner, run_dir):
    figs = sr.run(sr.read_deck(CLKQ_DECK), run_dir, name="slicer_clkq")
    big = [f"q{s}{k}" for s in "pn" for k in (1, 2, 3, 4)]
    small = [f"q{s}{k}" for s in "pn" for k in (6, 7, 8)]
    dec = {1: 0, 2: 1, 3: 0, 4: 1, 6: 1, 7: 0, 8: 1}
    _need(figs, big + small + [f"dp{k}" for k in dec] + ["sa_idd_ua", "sa_kick_mv", "sa_kick_cm_mv"],
          CLKQ_DECK)
    vdd = corner.vdd
    for k, want in dec.items():
        got = figs[f"dp{k}"] > vdd / 2
        if got != bool(want):
            raise sr.RunError(f"{CLKQ_DECK}: cycle {k} decided {int(got)}, input says {want}")
    return {"sa_clk_q_ps": max(figs[n] for n in big) * 1e12,
            "sa_clk_q_1mv_ps": max(figs[n] for n in small) * 1e12,
            "sa_uw": figs["sa_idd_ua"] * vdd,
            "sa_kick_mv": figs["sa_kick_mv"], "sa_kick_cm_mv": figs["sa_kick_cm_mv"]}


def _aper_stim(guess_ps=10.0, span_ps=32.0, ntr=9):
    """Include for slicer_aperture.sp: the local time tl (1 V = 1 ns after each clock's 50 % point,
    running from -60 to +189 ps and back), the step windows, the start of ts and the measurements."""
    t50 = T0 + 9e-12
    tl = [(0.0, -t50 * 1e9)]                       # before the first reset tl reads time - t50
    for k in range(ntr + 1):
        start = t50 - 60e-12 + k * PER
        tl += [(start, -0.060), (start + PER - 1e-12, 0.189)]
    s = span_ps * 1e-3
    stp = []
    for j in range(1, ntr):                        # windows after trials 1..N-1
        e = T0 + (j - 1) * PER
        a, b = e + WIN[0], e + WIN[1]
        amp = (s / 2 ** j) / (b - a - 4e-12)
        stp += [(a, 0), (a + 4e-12, amp), (b - 4e-12, amp), (b, 0)]
    e_last = T0 + (ntr - 1) * PER
    lines = ["* written by benches/meas_slicer.py: local time, step windows, start",
             "Vtl tl 0 pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in tl) + ")",
             "Vstp stp 0 pwl(0 0 " + " ".join(f"{t:.9g} {v:.9g}" for t, v in stp) + ")",
             f".param tstop={e_last + 140e-12:.6g}", f".ic v(acc)={guess_ps * 1e-3:.9g}",
             f".meas tran acc find v(acc) at={e_last + 100e-12:.6g}",
             f".meas tran out find v(outp) at={e_last + 130e-12:.6g}",
             # the last trial at the StrongARM's pins: its clock's edge and the step's zero crossing,
             # each the first after the ideal edge (the buffered edge and the step come later)
             f".meas tran tck when v(clk)={{vdd/2}} rise=1 td={e_last + 9e-12:.6g}",
             f".meas tran tpin when v(pin)=0 rise=1 td={e_last + 9e-12:.6g}"]
    return "\n".join(lines) + "\n", s, ntr, guess_ps * 1e-3


def aperture(corner, run_dir):
    """Effective sampling instant after clk's 50 % rise at the StrongARM, ps, referred to its input pins
    (bisection on the source's step time to 0.06 ps over 45 +- 32 ps, then read at the pins)."""
    text, s, ntr, g = _aper_stim(guess_ps=45.0)
    with open(os.path.join(run_dir, "aperture_stim.spice"), "w") as f:
        f.write(text)
    figs = sr.run(sr.read_deck(APER_DECK), run_dir, name="slicer_aperture")
    _need(figs, ["acc", "out", "tck", "tpin"], APER_DECK)
    vdd = corner.vdd
    d = figs["out"]
    if not (d < 0.2 * vdd or d > 0.8 * vdd):
        raise sr.RunError(f"{APER_DECK}: last decision unresolved (outp = {d:.3f} V)")
    x = figs["acc"] + (1 if d > vdd / 2 else -1) * s / 2 ** ntr
    if abs(x - g) > s - 2 * s / 2 ** ntr:
        raise sr.RunError(f"{APER_DECK}: bisection ended at its range's edge ({x * 1e3:.2f} ps)")
    ap = (figs["tpin"] - figs["tck"]) * 1e12
    if not -20.0 < ap < 20.0:
        raise sr.RunError(f"{APER_DECK}: the step crosses at the pins {ap:.1f} ps from the clock's edge")
    return ap


if __name__ == "__main__":
    a, corner, run_dir = sr.dev_cli("slicer figures at one corner", "slicer-meas", [
        (["--aperture"], {"action": "store_true", "help": "also the aperture"}),
        (["--table"], {"action": "store_true", "help": "also print the h1 table"})])
    sr.prepare(run_dir, corner)
    table, n_table = [], []
    try:
        figs = measure(corner, run_dir, table if a.table else None, n_table if a.table else None)
        if a.aperture:
            figs["sa_aperture_ps"] = aperture(corner, run_dir)
    except sr.RunError as e:
        sr.eprint("FAILED:", e)
        sys.exit(1)
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    for c, v in enumerate(table):
        print(f"h1_c{c}_mv = {v:.6g}")
    for c, v in enumerate(n_table):
        print(f"h1n_c{c}_mv = {v:.6g}")
