#!/usr/bin/env python3
"""The model's fit file of one corner (format in doc/model.md), from the benches' measured arrays.

    python3 benches/fits.py --pulse RUN/pulse --slicer SLICER.txt --taps TAPS.txt \\
        --compression COMP.txt|none --kick KICK.txt|none --corner tt --out build/.../fits.txt

prints the fits' figures as 'name = number' (chain_fit_err_pct and the others below); the benches call
the functions directly.
"""
import argparse
import os
import sys

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")   # one core: the machine is shared
os.environ.setdefault("OMP_NUM_THREADS", "1")
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lane  # noqa: E402
import prbs  # noqa: E402
from meas_slicer import _pchip  # noqa: E402

FORMAT = "unaroll-fits-1"
CODES = range(8)
SLICES = range(4)
SLICERS = ["s0p", "s0n", "s1p", "s1n", "s2p", "s2n", "s3p", "s3n"]

# The chain from the pad to a summer output, strictly proper (it rolls off): five poles, four zeros, the
# poles shared by the four slices. The smallest order whose pulse error stays under 0.2 % of the peak at every
# CTLE code: at tt (the lane of commit 73bf239) four poles left 0.56 % at code 1, five 0.05 to 0.13 %.
POLES = 5
ITERATIONS = 20

DT_PS = 0.5          # pad pulse step in the file
PRE_UI = 3           # pad pulse kept from 3 UI before its arrival ...
POST_UI = 64         # ... to 64 UI after its peak
ARRIVAL = 1e-3       # arrival: the first sample above this share of the peak


class FitError(RuntimeError):
    pass


# ---------------------------------------------------------------- pulses from the lane's AC run
def read_ac(path):
    """Frequency (Hz) and complex responses (pad, summer 0..3) of one pulse_ac<code>.txt of meas_rx.measure."""
    try:
        d = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        raise FitError(f"{path}: {e}")
    if d.shape != (lane.AC_N, 11):
        raise FitError(f"{path}: {d.shape[0]} rows of {d.shape[1]} columns, not {lane.AC_N} of 11")
    f = d[:, 0]
    if abs(f[0] - lane.AC_DF) > 1 or abs(f[-1] - lane.AC_DF * lane.AC_N) > 1e3:
        raise FitError(f"{path}: unexpected frequency grid")
    h = [d[:, 1 + 2 * j] + 1j * d[:, 2 + 2 * j] for j in range(5)]
    if not all(np.all(np.isfinite(x)) for x in h):
        raise FitError(f"{path}: a response is not finite")
    return f, h[0], h[1:]


def bit_spectrum():
    """The driver's bit on the rx AC grid of meas_rx.measure: time (ps, after the bit's centre at the
    source), spectrum."""
    dt = 0.25e-12
    n = int(round(1 / lane.AC_DF / dt))
    tt = np.arange(n) * dt
    v = prbs.wave([2 * prbs.AMP_OC_SIDE, 0.0], lane.T_FIRST, tt * 1e12)
    return tt * 1e12 - prbs.bit_centre_ps(0, lane.T_FIRST), np.fft.rfft(v), n


def pulse(h, spectrum, n):
    """One bit through a response h on the rx AC grid of meas_rx.measure (V). The inverse FFT of a 50 MHz grid
    leaves a constant from its DC bin (about -0.02 % of the peak); the level before the pulse arrives is taken off."""
    H = np.zeros(len(spectrum), complex)
    H[1:lane.AC_N + 1] = h
    H[0] = h[0].real
    p = np.fft.irfft(H * spectrum, n)
    quiet = int(n * 0.01)         # the first 200 ps: before the driver's bit leaves
    return p - np.median(p[:quiet])


# ---------------------------------------------------------------- chain fit (vector fitting)
def _real_basis(s, poles):
    """Columns of 1/(s-p), a complex pair as (1/(s-p) + 1/(s-p*)) and j(1/(s-p) - 1/(s-p*))."""
    cols, kinds = [], []
    i = 0
    while i < len(poles):
        a = 1 / (s - poles[i])
        if poles[i].imag == 0:
            cols.append(a)
            kinds.append(("r", i))
            i += 1
        else:
            b = 1 / (s - poles[i + 1])
            cols += [a + b, 1j * (a - b)]
            kinds.append(("c", i))
            i += 2
    return np.column_stack(cols), kinds


def _lstsq(m, rhs):
    return _solve(np.vstack([m.real, m.imag]), np.concatenate([rhs.real, rhs.imag]))


def _solve(a, b):
    """Least squares of real a x = b, a's columns scaled to unit norm."""
    scale = np.linalg.norm(a, axis=0)
    scale[scale == 0] = 1
    x, *_ = np.linalg.lstsq(a / scale, b, rcond=None)
    return x / scale


def _sorted_poles(z):
    """Stable (mirrored if not), real ones first, each complex pair as p, p*."""
    z = np.where(z.real > 0, -z.real + 1j * z.imag, z)
    real = sorted([complex(x.real, 0) for x in z if abs(x.imag) <= 1e-9 * abs(x)], key=lambda x: x.real)
    pairs = sorted([x for x in z if x.imag > 1e-9 * abs(x)], key=lambda x: x.imag)
    return np.array(real + [q for x in pairs for q in (x, x.conjugate())], complex)


def vector_fit(s, responses, weight, n_poles=POLES, iterations=ITERATIONS):
    """Strictly proper rational fit with poles common to all responses (s in GHz, s = j f).
    Returns poles and, per response, residues."""
    f_lo, f_hi = abs(s[0].imag), abs(s[-1].imag)
    beta = np.logspace(np.log10(2 * f_lo), np.log10(f_hi / 2), n_poles // 2)
    start = [q for b in beta for q in (complex(-b / 100, b), complex(-b / 100, -b))]
    if n_poles % 2:
        start.append(complex(-f_hi / 10, 0))
    poles = _sorted_poles(np.array(start))
    k_n = len(responses)
    for _ in range(iterations):
        basis, kinds = _real_basis(s, poles)
        n = basis.shape[1]
        # sigma(s) H(s) = fitted(s), sigma = 1 + sum c_i basis_i, shared by every response; the real
        # system written straight into place: the real parts of every response's rows, then the
        # imaginary parts
        rows = len(s)
        a = np.zeros((2 * k_n * rows, k_n * n + n))
        b = np.empty(2 * k_n * rows)
        fitted = basis * weight[:, None]
        for k, h in enumerate(responses):
            sigma = -(h[:, None] * basis) * weight[:, None]
            hw = h * weight
            for part, first in ((np.real, k * rows), (np.imag, (k_n + k) * rows)):
                at = slice(first, first + rows)
                a[at, k * n:(k + 1) * n] = part(fitted)
                a[at, k_n * n:] = part(sigma)
                b[at] = part(hw)
        x = _solve(a, b)
        c = x[k_n * n:]
        # sigma's zeros, the next poles: eig(A - b c^T) in the real state-space form of the basis
        a = np.zeros((n, n))
        b = np.zeros(n)
        j = 0
        for kind, i in kinds:
            p = poles[i]
            if kind == "r":
                a[j, j] = p.real
                b[j] = 1
                j += 1
            else:
                a[j:j + 2, j:j + 2] = [[p.real, p.imag], [-p.imag, p.real]]
                b[j] = 2
                j += 2
        poles = _sorted_poles(np.linalg.eigvals(a - np.outer(b, c)))
    basis, kinds = _real_basis(s, poles)
    residues = []
    for h in responses:
        x = _lstsq(basis * weight[:, None], h * weight)
        r = np.zeros(len(poles), complex)
        j = 0
        for kind, i in kinds:
            if kind == "r":
                r[i] = x[j]
                j += 1
            else:
                r[i], r[i + 1] = x[j] + 1j * x[j + 1], x[j] - 1j * x[j + 1]
                j += 2
        residues.append(r)
    return poles, residues


def _conjugate_clean(z):
    real = [complex(x.real, 0) for x in z if abs(x.imag) <= 1e-7 * abs(x)]
    pairs = [x for x in z if x.imag > 1e-7 * abs(x)]
    return real + [q for x in pairs for q in (x, x.conjugate())]


def zeros_gain(poles, residues):
    """H(s) = sum r_i / (s - p_i) as gain * prod(1 - s/z) / prod(1 - s/p)."""
    num = np.zeros(1, complex)
    for i in range(len(poles)):
        num = np.polyadd(num, residues[i] * np.poly(np.delete(poles, i)))
    num = np.trim_zeros(num, "f")
    zeros = _conjugate_clean(np.roots(num)) if len(num) > 1 else []
    gain = complex(np.sum(-residues / poles))
    if abs(gain.imag) > 1e-6 * abs(gain) or gain.real <= 0:
        raise FitError(f"chain fit: DC gain {gain} is not positive and real")
    if len(zeros) != len(num) - 1:
        raise FitError("chain fit: zeros not in conjugate pairs")
    return zeros, gain.real


def response(f_ghz, poles, zeros, gain):
    s = 1j * np.asarray(f_ghz)
    h = np.full(s.shape, gain, complex)
    for z in zeros:
        h *= 1 - s / z
    for p in poles:
        h /= 1 - s / p
    return h


def chain_filter(u, dt_ps, poles, zeros, gain):
    """The model's time-domain chain (model/src/chain.cpp): exact for u linear between samples, from rest."""
    w = 2 * np.pi * 1e-3                       # rad/ps per GHz
    p = np.asarray(poles) * w
    pg = np.asarray(poles)
    r = []
    for i in range(len(pg)):
        v = -pg[i] * gain
        for z in zeros:
            v *= 1 - pg[i] / z
        for j in range(len(pg)):
            if j != i:
                v /= 1 - pg[i] / pg[j]
        r.append(v * w)
    r = np.array(r)
    pd = p * dt_ps
    e = np.exp(pd)
    a = (e - 1) / p
    b = (e - 1 - pd) / (p * pd)
    u = np.asarray(u, float)
    y = np.zeros(len(u))
    # each pole's state, one step at a time: plain complex arithmetic beats NumPy on five-element vectors
    for i in range(len(p)):
        g = (a[i] * u[:-1] + b[i] * np.diff(u)).tolist()
        ei = complex(e[i])
        xs = [0j] * len(u)
        x = 0j
        for n, gn in enumerate(g, start=1):
            x = ei * x + gn
            xs[n] = x
        y += np.real(r[i] * np.array(xs))
    if len(zeros) == len(poles):
        d = gain * np.prod(np.asarray(poles)) / np.prod(np.asarray(zeros))
        y += d.real * np.asarray(u)
    return y


def chain_fits(ac_dir):
    """Pad pulse and chain fits of every CTLE code from the lane's AC runs (pulse_ac<code>.txt).

    Returns {'pad': (t0_ps, dt_ps, {code: mV}), 'chains': {code: (poles, [(zeros, gain)] per slice)},
    'err_pct': {code: worst pulse error at the slicer inputs, share of the peak}}.
    """
    t_ps, spec, n = bit_spectrum()
    pads, fits, err = {}, {}, {}
    for code in CODES:
        f, pad, sums = read_ac(os.path.join(ac_dir, f"pulse_ac{code}.txt"))
        pads[code] = pulse(pad, spec, n)
        weight = np.abs(pad * spec[1:lane.AC_N + 1])
        weight /= weight.max()
        s = 1j * f / 1e9
        poles, residues = vector_fit(s, [h / pad for h in sums], weight)
        fits[code] = (poles, [zeros_gain(poles, r) for r in residues], [pulse(h, spec, n) for h in sums])
    # the window: from before the earliest arrival to well after the latest peak, the same for every code
    step = int(round(DT_PS / (t_ps[1] - t_ps[0])))
    per_ui = prbs.UI_PS / (t_ps[1] - t_ps[0])
    i0 = min(int(np.argmax(np.abs(p) > ARRIVAL * p.max())) for p in pads.values()) - int(PRE_UI * per_ui)
    i1 = max(int(np.argmax(p)) for p in pads.values()) + int(POST_UI * per_ui)
    if i0 < n // 100 or i1 >= n:
        raise FitError("the pad pulse does not fit its window inside the AC run's period")
    idx = np.arange(i0, i1 + 1, step)
    out = {"pad": (float(t_ps[i0]), DT_PS, {c: pads[c][idx] * 1e3 for c in CODES}), "chains": {}, "err_pct": {}}
    for code in CODES:
        poles, pz, measured = fits[code]
        worst = 0.0
        for k in SLICES:
            y = chain_filter(out["pad"][2][code], DT_PS, poles, *pz[k])
            m = measured[k][idx] * 1e3
            worst = max(worst, float(np.abs(y - m).max() / m.max() * 100))
        out["chains"][code] = (poles, pz)
        out["err_pct"][code] = worst
    return out


# ---------------------------------------------------------------- compression and kickback
def rapp(x, knee, order):
    return x / (1 + np.abs(x / knee) ** (2 * order)) ** (1 / (2 * order))


def compression_fit(table):
    """Rapp compression from rows (linear input mV, output mV) of the chain's large-signal transfer.
    The output is first divided by its own slope at zero (the chain's gain is the AC fit's); returns
    (knee_mv, order, slope, worst error as % of the largest output).

    The slope: from the rows within 10 % of the range around zero, when a table sweeps through zero. A
    table with no row there is read at a lane's sampling instants, where an open eye puts no level near
    zero, and its linear column is the chain's own small-signal response (meas_model.compression), so its
    slope is 1. One or two rows near zero decide neither and are refused."""
    t = np.asarray(table, float)
    if t.ndim != 2 or t.shape[1] != 2 or len(t) < 8 or not np.all(np.isfinite(t)):
        raise FitError("compression: need at least 8 finite rows of (linear mV, output mV)")
    x, y = t[:, 0], t[:, 1]
    span = np.abs(x).max()
    small = np.abs(x) <= 0.1 * span
    if small.sum() == 0:
        slope = 1.0
        if np.any(np.sign(x) != np.sign(y)):
            raise FitError("compression: an output of the other sign than its linear sample")
    elif small.sum() < 3 or np.ptp(x[small]) == 0:
        raise FitError("compression: 1 or 2 rows within 10 % of the range around zero, neither a sweep "
                       "through zero nor a table of sampled levels")
    else:
        slope = float(np.polyfit(x[small], y[small], 1)[0])
    if slope <= 0:
        raise FitError("compression: the transfer does not rise through zero")
    yn = y / slope
    best = None
    for order in np.linspace(0.5, 6, 56):
        for knee in span * np.logspace(-0.5, 1.5, 81):
            e = np.sum((rapp(x, knee, order) - yn) ** 2)
            if best is None or e < best[0]:
                best = (e, knee, order)
    _, knee, order = best
    for _ in range(3):                                 # refine on finer grids around the best
        grid = [(k, o) for o in order * np.linspace(0.9, 1.1, 21) for k in knee * np.linspace(0.95, 1.05, 21)]
        e, knee, order = min((np.sum((rapp(x, k, o) - yn) ** 2), k, o) for k, o in grid)
    worst = float(np.abs(rapp(x, knee, order) - yn).max() / np.abs(yn).max() * 100)
    return float(knee), float(order), slope, worst


def kick_fit(rows):
    """Kickback from rows (slice, summer output without the slicers clocked mV, at the aperture with them
    clocked mV): per slice a line v_ap = gain * v + offset. Returns gains, offsets, worst residual mV."""
    r = np.asarray(rows, float)
    if r.ndim != 2 or r.shape[1] != 3 or not np.all(np.isfinite(r)):
        raise FitError("kick: need rows of (slice, static mV, aperture mV)")
    gains, offsets, worst = [], [], 0.0
    for k in SLICES:
        sel = r[:, 0] == k
        if sel.sum() < 3 or np.ptp(r[sel, 1]) == 0:
            raise FitError(f"kick: slice {k} has fewer than 3 distinct rows")
        g, o = np.polyfit(r[sel, 1], r[sel, 2], 1)
        gains.append(float(g))
        offsets.append(float(o))
        worst = max(worst, float(np.abs(g * r[sel, 1] + o - r[sel, 2]).max()))
    return gains, offsets, worst


# ---------------------------------------------------------------- DAC and tap tables
def err_table(h1_mv, points):
    """Error threshold (mV) at magnitude codes 0..255: the h1 table (same DAC and unit) for 0..63, above it
    a monotone cubic in code through codes 48..63 and the measured points {code: mV} (e.g. 128, 192, 255)."""
    h1 = np.asarray(h1_mv, float)
    if h1.shape != (64,):
        raise FitError("error table: the h1 table must hold codes 0..63")
    if 255 not in points:
        raise FitError("error table: the top code 255 must be measured")
    codes = list(range(48, 64)) + sorted(points)
    mv = list(h1[48:]) + [points[c] for c in sorted(points)]
    if np.any(np.diff(codes) <= 0) or np.any(np.diff(mv) <= 0):
        raise FitError("error table: codes or thresholds not increasing")
    t = np.empty(256)
    t[:64] = h1
    t[64:] = _pchip(codes, mv, np.arange(64, 256))
    return t


def tap_table(taps, tap):
    """Tap weight (mV) at signed codes -31..31 from {code: mV}."""
    try:
        return np.array([taps[tap][c] for c in range(-31, 32)], float)
    except KeyError as e:
        raise FitError(f"tap table {tap}: no code {e}")


# ---------------------------------------------------------------- the file
def _array(name, values, per_line=8, fmt="{:.9g}"):
    v = [fmt.format(x) if not isinstance(x, str) else x for x in values]
    lines = [f"{name}[{len(v)}] = " + " ".join(v[:per_line])]
    lines += ["+ " + " ".join(v[i:i + per_line]) for i in range(per_line, len(v), per_line)]
    return "\n".join(lines)


def _complex(z):
    z = complex(z)
    return f"{z.real:.9g}" if z.imag == 0 else f"{z.real:.9g}{z.imag:+.9g}j"


def write(path, corner, chains, h1p_mv, h1n_mv, err_mv, taps, trim_step_mv, compression=None, kick=None,
          source=""):
    """Writes the fit file. h1p_mv, h1n_mv: the P and N slicers' h1 tables (codes 0..63, magnitudes);
    compression: (knee_mv, order) or None; kick: (gains, offsets) or None."""
    t0, dt, pad_mv = chains["pad"]
    out = [f"# Unaroll model fits, corner {corner}: written by benches/fits.py{source}",
           f"format = {FORMAT}", f"corner = {corner}", f"ui_ps = {prbs.UI_PS:g}", "",
           "# pad pulse per CTLE code (the CTLE loads the pad): one symbol from idle, mV, sample i at",
           "# t0 + i dt after the bit's centre at the source",
           f"pad.t0_ps = {t0:.6f}", f"pad.dt_ps = {dt:g}"]
    out += [_array(f"pad{code}.pulse_mv", pad_mv[code], 8, "{:.5e}") for code in CODES] + [""]
    for code in CODES:
        poles, pz = chains["chains"][code]
        out.append(f"# CTLE code {code}: worst pulse error {chains['err_pct'][code]:.4f} % of the peak")
        out.append(_array(f"chain{code}.poles_ghz", [_complex(p) for p in poles]))
        for k in SLICES:
            zeros, gain = pz[k]
            out.append(_array(f"chain{code}.s{k}.zeros_ghz", [_complex(z) for z in zeros]))
            out.append(f"chain{code}.s{k}.gain = {gain:.9g}")
        out.append("")
    if compression is None:
        out.append("compression = none")
    else:
        out += ["compression = rapp", f"compression.knee_mv = {compression[0]:.6g}",
                f"compression.order = {compression[1]:.6g}"]
    if kick is None:
        out.append("kick = none")
    else:
        out += ["kick = line", _array("kick.gain", kick[0]), _array("kick.offset_mv", kick[1])]
    out.append("")
    for name in SLICERS:
        out.append(_array(f"h1.{name}_mv", h1p_mv if name.endswith("p") else h1n_mv))
    out.append(_array("err_thr_mv", err_mv))
    out.append(_array("tap.h2_mv", tap_table(taps, "h2")))
    out.append(_array("tap.h3_mv", tap_table(taps, "h3")))
    out.append(_array("trim_step_mv", [trim_step_mv] * 9))
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")


# ---------------------------------------------------------------- command line
def read_figures(path):
    """'name = number' lines (the block scripts' output); anything else fails."""
    out = {}
    with open(path) as f:
        for i, line in enumerate(f, 1):
            t = line.strip()
            if not t or t.startswith("#"):
                continue
            k, sep, v = t.partition("=")
            try:
                out[k.strip()] = float(v)
            except ValueError:
                raise FitError(f"{path}:{i}: unparsed line: {t}")
            if not sep:
                raise FitError(f"{path}:{i}: unparsed line: {t}")
    return out


def read_rows(path, columns):
    rows = []
    with open(path) as f:
        for i, line in enumerate(f, 1):
            t = line.split("#")[0].split()
            if not t:
                continue
            try:
                row = [float(x) for x in t]
            except ValueError:
                raise FitError(f"{path}:{i}: unparsed row: {line.strip()}")
            if len(row) != columns:
                raise FitError(f"{path}:{i}: {len(row)} columns, not {columns}")
            rows.append(row)
    return rows


def need(figs, names, path):
    miss = [n for n in names if n not in figs]
    if miss:
        raise FitError(f"{path}: no {', '.join(miss[:4])}")
    return [figs[n] for n in names]


def main():
    ap = argparse.ArgumentParser(description="the model's fit file of one corner")
    ap.add_argument("--pulse", required=True, help="folder of the lane's pulse_ac<code>.txt")
    ap.add_argument("--slicer", required=True, help="meas_slicer.py --table output")
    ap.add_argument("--taps", required=True, help="meas_summer.py --taps output")
    ap.add_argument("--compression", required=True, help="table of (linear mV, output mV), or 'none'")
    ap.add_argument("--kick", required=True, help="table of (slice, static mV, aperture mV), or 'none'")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    try:
        figs = {}
        sl = read_figures(a.slicer)
        h1 = need(sl, [f"h1_c{c}_mv" for c in range(64)], a.slicer)
        h1n = need(sl, [f"h1n_c{c}_mv" for c in range(64)], a.slicer)
        e128, e192, e255, tp, tn = need(sl, ["err_thr_c128_mv", "err_thr_c192_mv", "err_thr_max_mv",
                                             "trim_pos_mv", "trim_neg_mv"], a.slicer)
        tf = read_figures(a.taps)
        taps = {t: {c: v for c, v in zip(range(-31, 32), need(
            tf, [f"{t}_{'m' if c < 0 else 'p'}{abs(c):02d}_mv" for c in range(-31, 32)], a.taps))} for t in ("h2", "h3")}
        chains = chain_fits(a.pulse)
        for code, e in chains["err_pct"].items():
            figs[f"chain{code}_fit_err_pct"] = e
        figs["chain_fit_err_pct"] = max(chains["err_pct"].values())
        comp = None
        if a.compression != "none":
            knee, order, slope, worst = compression_fit(read_rows(a.compression, 2))
            comp = (knee, order)
            figs.update({"compression_knee_mv": knee, "compression_order": order,
                         "compression_slope": slope, "compression_fit_err_pct": worst})
        kick = None
        if a.kick != "none":
            gains, offsets, worst = kick_fit(read_rows(a.kick, 3))
            kick = (gains, offsets)
            for k in SLICES:
                figs[f"kick_gain_s{k}"] = gains[k]
            figs["kick_fit_err_mv"] = worst
        err = err_table(h1, {128: e128, 192: e192, 255: e255})
        write(a.out, a.corner, chains, h1, h1n, err, taps, (tp + tn) / 126, comp, kick,
              source=f" from {os.path.abspath(a.pulse)}")
    except (FitError, OSError) as e:
        print(f"fits: FAILED: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
