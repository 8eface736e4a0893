"""Bench 'lane': the whole transistor lane at one corner, on the codes that the logic trains on its model.

1. Blocks: the StrongARM's aperture, the slicers' h1 tables (P and N), error-threshold points and trim
   reach, the tap table, the flops' setup and hold, the clock path's delay, the tap step's settling, the
   chain's compression and the StrongARMs' kickback (benches/meas_model.py).
2. Pulse: one bit through driver, channel and the whole rx (clocks stopped, taps at 0), for every CTLE
   code, by AC (meas_rx, as the blocks bench has it); the pulse at the pad and at each summer's output.
3. The fit file of this corner (benches/fits.py), from 1 and 2 alone.
4. The model trains the Verilated logic at each CTLE code (unaroll_model sweep). The widest trained eye
   chooses the code (a register value, not adapted); the codes the logic found there (h1, h2, h3, the
   error threshold T, the nine trims) are the lane's, and its instant is the model's eye centre of this
   lane's own pulse at that code.
5. Lane: 560 bits of PRBS7 (fixed seed SEED_PRBS7_LANE) at 16 Gb/s through the channel into rx on those
   codes, the bench phases placed so that each slicer's effective instant (buffered clock edge plus the
   aperture) falls on the model's instant.
6. Measurement with meas/ (C++): inner eye at the selected slicer (each slice at its own buffered clock
   edge plus the aperture, the worst over EYE_WINDOW_PS around it), bit errors and bits checked, capture
   slack, latency, energy; from the same waveforms the handover window of q/eq around clkb's falling edge,
   the tap-2 loop time, that e toggles (the capture slack of e needs its edges), the held decision nets'
   worst move from their rails and the error slicer's runts and resolution; from the chosen
   code's pulse the worst-case-pattern eye.
7. The model replays the same bits on the same codes at the lane's own instant, with no noise, jitter or
   offset, and reads the same eye: model_err_pct against the lane's eye_inner_mv.

Figures: eye_inner_mv, bit_errors, bits_checked, capture_slack_ps, latency_ui, energy_pj, handover_slack_ps,
model_err_pct, held_sag_mv (the decision nets while their mux-latches hold them), err_runt_mv and err_resolve_ps
(the error slicer's SR latch), and the codes, the instant, the model's figures (model_...) and the intermediate figures
under their own names.
"""
import os
import subprocess

import numpy as np

import fits
import meas_digital
import meas_model
import meas_rx
import meas_slicer
import meas_summer
import prbs
import rxdeck
import spicerun as sr

UI = prbs.UI_PS
NBITS = 560          # PRBS7 bits sent
WARMUP = 40          # bits before the checked window
CHECKED_END = 548    # bits [WARMUP, CHECKED_END) are checked: 508 bits, four PRBS7 periods
T_FIRST = 200.0      # ps: bit 0's leading boundary at the source
EYE_WINDOW_PS = 4.0  # the eye is the worst over +-2 ps around each sampling instant
MEAS = os.path.join(sr.ROOT, "meas/build/unaroll_meas")
MODEL = os.path.join(sr.ROOT, "model/build/unaroll_model")
E_EDGES = 4          # e must cross vdd/2 at least this often in the checked bits, and be read both ways
TRAN_MAX_PS = 4.0    # the transient's largest time step: against 2 ps, 44 % less CPU, and the eye 1.2 % and
                     # the capture slack 0.6 ps apart (doc/design-notes.md); 5 ps stopped silently


def header(title):
    return f"{title}\n.include header.spice\n.include cells.spice\n.include levels.spice\n"


def read_wrdata(path):
    """ngspice wrdata with wr_singlescale and wr_vecnames: a header of names, then rows."""
    with open(path) as f:
        names = f.readline().split()
        data = np.loadtxt(f, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(names):
        raise sr.RunError(f"{path}: {data.shape} does not match its {len(names)} columns")
    return names, data


# ---------------------------------------------------------------- 1. pulse
# The pulses come from the blocks bench's rx-level AC (meas_rx): the driver and channel as a source at the
# pads, the whole rx (clocks stopped in the state ck0, ck90 low and ck180, ck270 high; taps at 0) at each
# CTLE code in its own ngspice session from one operating point, written as pulse_ac<code>.txt on this grid.
AC_DF = 50e6         # Hz: frequency step of the pulse files (a 20 ns period for the inverse FFT)
AC_N = 2000          # points: 50 MHz to 100 GHz
RX_NODES = ("xrx.", "padp", "padn", "cd_", "ck", "xckdrv")   # the rx's own nodes of meas_rx's rx_op.raw


def op_deck(code, guesses):
    """The lane's driver, channel and rx at the CTLE code with its clocks stopped and its sources at 0: the
    operating point that the compression bench and the lane start from, written as lane_op.raw."""
    deck = header(f"Unaroll lane operating point: driver, channel and rx, CTLE code {code}")
    deck += "vsrcp srcp 0 DC 0\nvsrcn srcn 0 DC 0\nXd srcp srcn txp txn driver\nXc txp txn padp padn channel\n"
    deck += "Vdd vdd 0 {vdd}\n" + rxdeck.clock_sources() + rxdeck.rx_instance(rxdeck.Codes(ctle=code)) + guesses
    ctl = ["set num_threads=1", "* operating point: the first of spicerun.OPTRAN (the runner tries the others if it fails)",
           sr.OPTRAN[0], "op", "set filetype=ascii", "write lane_op.raw all", 'echo "lane_op_done = 1"']
    return deck + "\n.control\n" + "\n".join(ctl) + "\n.endc\n.end\n"


def read_pulses(run_dir, codes=range(8), n_ac=None):
    """The pulses of the files pulse_ac<code>.txt: t (ps), pad (V), sums (V, one column per slice) per code.
    Each response times the spectrum of the driver's own bit (prbs.pulse_lines: 0.8 V differential open
    circuit, tanh edges, leading boundary at T_FIRST), inverse-FFT'd: a linear (small-signal) pulse at
    this corner's operating point. n_ac: the AC points taken (all AC_N of them unless fewer are asked
    for), the response above them 0."""
    rows = AC_N if n_ac is None else None
    n_ac = n_ac or AC_N
    # the driver's bit: differential open-circuit trapezoid, on a grid of one AC period
    dt = 0.25e-12
    n = int(round(1 / AC_DF / dt))
    tt = np.arange(n) * dt
    v = prbs.wave([2 * prbs.AMP_OC_SIDE, 0.0], T_FIRST, tt * 1e12)
    P = np.fft.rfft(v)
    f = np.fft.rfftfreq(n, dt)
    out = {}
    for code in codes:
        d = np.loadtxt(os.path.join(run_dir, f"pulse_ac{code}.txt"), ndmin=2)
        fa = d[:, 0]
        if d.shape[0] < n_ac or (rows and d.shape[0] != rows) or abs(fa[0] - AC_DF) > 1 or np.any(abs(np.diff(fa) - AC_DF) > 1e3):
            raise sr.RunError(f"pulse_ac{code}.txt: unexpected frequency grid")
        d = d[:n_ac]
        resp = []
        for j in range(5):
            h = d[:, 1 + 2 * j] + 1j * d[:, 2 + 2 * j]
            H = np.zeros(len(f), complex)
            m = min(len(f) - 1, n_ac)
            H[1:m + 1] = h[:m]
            H[0] = h[0].real            # the coupling capacitors' 16 kHz corner: flat over the 20 ns
            resp.append(np.fft.irfft(H * P, n))
        out[code] = (tt * 1e12, resp[0], np.column_stack(resp[1:]))
    return out


def eye_estimate(t, p, t_s, h1_lsb, tap_lsb):
    """ISI-only inner eye (mV) at sampling instant t_s from a pulse p (V): 2*(cursor - residual ISI),
    where h1 is taken out by speculation (to within half a DAC step), h2 and h3 by the taps (likewise),
    and every other cursor from 3 UI before to the end counts in full."""
    def at(x):
        return float(np.interp(x, t, p)) * 1e3
    c = at(t_s)
    res = 0.0
    k = -3
    while t_s + k * UI <= t[-1]:
        if k != 0:
            h = at(t_s + k * UI)
            if k == 1:
                res += min(abs(h), h1_lsb / 2)
            elif k in (2, 3):
                res += min(abs(h), tap_lsb / 2) if abs(h) <= 31 * tap_lsb else abs(h) - 31 * tap_lsb
            else:
                res += abs(h)
        k += 1
    return 2 * (c - res), c


def choose(pulses, h1_lsb, tap_lsb):
    """The CTLE code and sampling instant with the largest ISI-only eye estimate (eye_estimate) of the mean
    pulse over the four slices; with the cursor and the pulse at that instant."""
    best = None
    for code, (t, pad, sums) in pulses.items():
        p = sums.mean(axis=1)
        i_pk = int(np.argmax(p))
        for ts in np.arange(t[i_pk] - 20, t[i_pk] + 20.01, 1.0):
            eye, c = eye_estimate(t, p, ts, h1_lsb, tap_lsb)
            if best is None or eye > best[0]:
                best = (eye, code, ts, t, p, c)
    eye, code, ts, t, p, c = best
    return {"code": code, "t_s": ts, "t": t, "p": p, "eye_est": eye, "cursor": c}


# ---------------------------------------------------------------- 3. lane
def t_stop_ps(nbits=NBITS):
    """The lane's transient: every bit sent, plus the channel and the pipeline behind the last one."""
    return T_FIRST + (nbits + 2) * UI + 700


def lane_deck(codes, bits, t_edge0, nbits=NBITS, nodesets=""):
    deck = header("Unaroll lane: PRBS7 through the 16 dB channel into the transistor rx")
    deck += prbs.source_lines(bits, T_FIRST)
    deck += "Xd srcp srcn txp txn driver\nXc txp txn padp padn channel\n"
    deck += "* the lane's supply: its current is the lane's energy (bias references included)\n"
    deck += "Vdd vdd 0 {vdd}\n"
    deck += rxdeck.clock_sources(t_edge0, t_stop_ps(nbits)) + rxdeck.rx_instance(codes) + nodesets
    t_stop = t_stop_ps(nbits)
    sums = " ".join(f"v(xrx.sum{k}p) v(xrx.sum{k}n)" for k in range(4))
    digs = " ".join(f"v(q{j})" for j in range(8)) + " v(eq0) v(eq1) v(clkb) v(clkw)"
    ints = " ".join(f"v(xrx.d{k}) v(xrx.d{k}b)" for k in range(4)) + " v(xrx.e) v(xrx.eb)"
    errsa = " ".join(f"v(xrx.xes.xsa.{n})" for n in ("ra", "rb", "ia", "ib"))
    cks = " ".join(f"v(xrx.{c})" for c in ("ck0", "ck90", "ck180", "ck270"))
    deck += f"""
.control
set num_threads=1
* operating point: the first of spicerun.OPTRAN (the runner tries the others if it fails)
{sr.OPTRAN[0]}
set wr_singlescale
set wr_vecnames
save {sums} {digs} {ints} {errsa} {cks} i(vdd)
tran 1p {t_stop:.1f}p 0 {TRAN_MAX_PS:g}p
rusage totiter traniter tranpoints accept rejected loadtime time
let ivdd = -i(vdd)
wrdata lane.txt {sums} {digs} {ints} {errsa} {cks} ivdd
echo "lane_done = 1"
.endc
.end
"""
    return deck


def run_tool(path, make_target, args, expect, log=None):
    """Runs a built tool of the project with ARGS; its figures, all of EXPECT or a RunError. log: a file
    that keeps the command line, stdout and stderr."""
    name = os.path.basename(path)
    if not os.path.exists(path):
        raise sr.RunError(f"{path} is not built (make {make_target})")
    cmd = [path] + [str(a_) for a_ in args]
    p = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    if log is not None:
        with open(log, "w") as f:
            f.write(" ".join(cmd) + "\n" + p.stdout + "\n* ---- stderr ----\n" + p.stderr)
    if p.returncode != 0:
        raise sr.RunError(f"{name} {args[0]}: exit {p.returncode}: {p.stderr.strip()}")
    figs = sr.figures(p.stdout)
    missing = [e for e in expect if e not in figs]
    if missing:
        raise sr.RunError(f"{name} {args[0]}: no {missing}")
    return figs


def meas(cmd, wave, spec_path, expect):
    return run_tool(MEAS, "meas", [cmd, wave, spec_path], expect)


def pattern_eye(t, sums, t_s, h1p_thr, h1n_thr, tap2, tap3, bits, checked_end, pulse_dir):
    """The worst-case-pattern eye from the chosen code's pulse at each summer output (unaroll_meas pattern),
    with the P and N h1 thresholds and the tap weights (mV) of the lane's codes, at its instant t_s."""
    wave = os.path.join(pulse_dir, "pulse.txt")
    np.savetxt(wave, np.column_stack([t * 1e-12, sums]), fmt="% .8e",
               header=" time pulse0 pulse1 pulse2 pulse3", comments="")
    spec = os.path.join(pulse_dir, "pattern.spec")
    with open(spec, "w") as f:
        f.write(f"ui_ps = {UI}\nt_sample_ps = {t_s:.3f}\ntap2_mv = {tap2:.4f}\ntap3_mv = {tap3:.4f}\n")
        f.write(f"warmup = {WARMUP}\nnbits = {checked_end}\nbits = {''.join(map(str, bits))}\n")
        for k in range(4):
            f.write(f"h1p_{k} = {h1p_thr:.4f}\nh1n_{k} = {h1n_thr:.4f}\n")
    return meas("pattern", wave, spec, ["eye_worst_mv", "eye_linear_mv"])


def model(mode, fits_path, args, log_dir, expect, name=None):
    """Runs unaroll_model MODE FITS ARGS; its figures, all of them or a RunError. Its log is
    log_dir/model_NAME.log (NAME: the mode unless given)."""
    return run_tool(MODEL, "model", [mode, fits_path] + list(args), expect,
                    log=os.path.join(log_dir, f"model_{name or mode}.log"))


TRIMS = ["s0p", "s0n", "s1p", "s1n", "s2p", "s2n", "s3p", "s3n", "err"]


def main(corner, run_dir, nbits=NBITS):
    """The lane at this corner. nbits other than NBITS only while designing (short runs)."""
    checked_end = CHECKED_END if nbits == NBITS else nbits - 12
    out = {}

    # 1. blocks
    ap = meas_slicer.aperture(corner, sr.prepare(os.path.join(run_dir, "aperture"), corner))
    sl = meas_model.slicer_tables(corner, sr.prepare(os.path.join(run_dir, "slicer"), corner))
    taps = meas_summer.tap_mv(corner, sr.prepare(os.path.join(run_dir, "taps"), corner))
    flop = meas_digital.flop_times(corner, sr.prepare(os.path.join(run_dir, "flop"), corner))
    dbuf = meas_digital.clkbuf_delay(corner, sr.prepare(os.path.join(run_dir, "clkbuf"), corner))
    settle = meas_summer.run_checked(sr.read_deck("benches/summer_tap.sp"),
                                     sr.prepare(os.path.join(run_dir, "settle"), corner), "summer_tap",
                                     ["summer_tap_settle_ps"])["summer_tap_settle_ps"]
    h1p, h1n = sl["h1p"], sl["h1n"]
    h1_lsb = (h1p[63] - h1p[0]) / 63
    tap_lsb = (taps["h2"][31] - taps["h2"][0]) / 31
    out.update({"aperture_ps": ap, "clkbuf_delay_ps": dbuf, "err_thr_c255_mv": sl["err"][255],
                "trim_pos_mv": sl["trim_pos_mv"], "trim_neg_mv": sl["trim_neg_mv"]})

    # 2. pulse at every CTLE code; the code that the model chooses on them without compression and kickback
    # (as the blocks bench does), and the codes its ISI-only eye gives there, for the kickback bench
    pulse_dir = sr.prepare(os.path.join(run_dir, "pulse"), corner)
    out.update(meas_rx.measure(corner, pulse_dir))
    pulses = read_pulses(pulse_dir)
    try:
        chains = fits.chain_fits(pulse_dir)
        err_mv = fits.err_table(h1p, sl["err"])
        tap_tables = {t_: {c_: taps[t_][c_] for c_ in range(-31, 32)} for t_ in ("h2", "h3")}
        trim_step = (sl["trim_pos_mv"] + sl["trim_neg_mv"]) / 126
        linear_path = os.path.join(run_dir, "fits_linear.txt")
        fits.write(linear_path, corner.name, chains, h1p, h1n, err_mv, tap_tables, trim_step,
                   source=f" from the lane run {run_dir}, no compression or kickback")
    except fits.FitError as e:
        raise sr.RunError(f"fit file: {e}")
    linear = model("sweep", linear_path, [], run_dir, ["ctle_code"], name="sweep_linear")
    ch = choose({int(linear["ctle_code"]): pulses[int(linear["ctle_code"])]}, h1_lsb, tap_lsb)
    out["compression_code"] = ch["code"]
    # the operating point that the compression bench and the transient start from stays at the code of the
    # widest ISI-only eye over every code, as before: from the model's own code the transient at ff_cold
    # stopped with "timestep too small" at 505 ps (doc/design-notes.md, Lane and benches, item 33)
    isi_code = choose(pulses, h1_lsb, tap_lsb)["code"]
    hp = {k: float(np.interp(ch["t_s"] + k * UI, ch["t"], ch["p"])) * 1e3 for k in (1, 2, 3)}
    pre = rxdeck.Codes(ctle=ch["code"], h1=int(np.argmin([abs(v - hp[1]) for v in h1p])),
                       h2=min(taps["h2"], key=lambda c_: abs(taps["h2"][c_] - hp[2])),
                       h3=min(taps["h3"], key=lambda c_: abs(taps["h3"][c_] - hp[3])),
                       t=int(min(255, round((ch["cursor"] + hp[1]) / h1_lsb))))
    # the whole operating point of driver, channel and rx, from the rx's own, for the compression bench
    # and the transient to start from
    op_path = os.path.join(pulse_dir, "lane_op.raw")
    if os.path.exists(op_path):
        os.remove(op_path)
    sr.run(op_deck(isi_code, rxdeck.nodesets_from_op(os.path.join(pulse_dir, "rx_op.raw"), keep=RX_NODES)),
           pulse_dir, name="lane_op", expect=["lane_op_done"])
    guesses = rxdeck.nodesets_from_op(op_path)
    comp = meas_model.compression(corner, sr.prepare(os.path.join(run_dir, "compression"), corner),
                                  ch["code"], guesses)
    kick = meas_model.kickback(corner, sr.prepare(os.path.join(run_dir, "kick"), corner), pre, ap)
    out.update({"kick_bench_h1_code": pre.h1, "kick_bench_h2_code": pre.h2, "kick_bench_h3_code": pre.h3,
                "kick_bench_thr_code": pre.t})

    # 3. the fit file, from this run's blocks and pulse
    try:
        knee, order, slope, comp_err = fits.compression_fit(comp)
        gains, offsets, kick_err = fits.kick_fit(kick)
        fits_path = os.path.join(run_dir, "fits.txt")
        fits.write(fits_path, corner.name, chains, h1p, h1n, err_mv, tap_tables, trim_step, (knee, order),
                   (gains, offsets), source=f" from the lane run {run_dir}")
    except fits.FitError as e:
        raise sr.RunError(f"fit file: {e}")
    out.update({"chain_fit_err_pct": max(chains["err_pct"].values()), "compression_knee_mv": knee,
                "compression_order": order, "compression_fit_err_pct": comp_err, "kick_fit_err_mv": kick_err})
    out.update({f"kick_gain_s{k}": g for k, g in enumerate(gains)})

    # 4. the logic trained on the model at every CTLE code; the widest trained eye chooses
    sweep = model("sweep", fits_path, [], run_dir, ["ctle_code", "instant_ps", "h1_code", "h2_code", "h3_code",
                                                   "thr_code", "train_flags"] + [f"trim_{n}" for n in TRIMS])
    if sweep.get("trained") != 1:
        raise sr.RunError("unaroll_model sweep: the chosen code did not train")
    code = int(sweep["ctle_code"])
    codes = rxdeck.Codes(ctle=code, h1=int(sweep["h1_code"]), h2=int(sweep["h2_code"]), h3=int(sweep["h3_code"]),
                         t=int(sweep["thr_code"]),
                         trim={("tr" if n == "err" else n): int(sweep[f"trim_{n}"]) for n in TRIMS})
    for k, v in sweep.items():
        if k.startswith("code") or k in ("train_cycles", "train_flags", "eye_width_ui", "eye_inner_mv",
                                         "eye_point_mv", "bit_errors", "bits_checked", "prbs_locked",
                                         "prbs_errors") or k.startswith("eye_width_prbs"):
            out[f"model_{k}"] = v
    instant = sweep["instant_ps"]
    t_s0 = prbs.bit_centre_ps(0, T_FIRST) + instant   # bit 0's instant at the slicers (both decks: bit 0 at T_FIRST)
    t_p, pad_p, sums_p = pulses[code]
    out.update({"ctle_code": code, "h1_code": codes.h1, "h2_code": codes.h2, "h3_code": codes.h3,
                "err_thr_code": codes.t, "sample_at_ps": instant,
                "h1_thr_mv": h1p[codes.h1], "h1n_thr_mv": h1n[codes.h1],
                "pad_delay_ps": t_p[int(np.argmax(pad_p))] - prbs.bit_centre_ps(0, T_FIRST)})
    out.update({f"trim_{n}_code": int(sweep[f"trim_{n}"]) for n in TRIMS})
    for k, v in out.items():
        sr.eprint(f"lane: {k} = {v}")

    # 5. the transistor lane on those codes; the buffered edge plus the aperture lands on t_s0
    t_edge0 = t_s0 - ap - dbuf
    lane_dir = sr.prepare(os.path.join(run_dir, "lane"), corner)
    bits = prbs.prbs7(nbits)
    sr.run(lane_deck(codes, bits, t_edge0, nbits, guesses), lane_dir, name="lane", expect=["lane_done"],
           timeout=4 * 3600)
    wave = os.path.join(lane_dir, "lane.txt")
    names, data = read_wrdata(wave)
    col = {n: i for i, n in enumerate(names)}
    tt = data[:, 0] * 1e12
    if tt[-1] < t_stop_ps(nbits) - 1:
        raise sr.RunError(f"{wave}: the transient stopped at {tt[-1]:.1f} ps, short of {t_stop_ps(nbits):.1f} ps")
    vdd = corner.vdd
    # the buffered ck0 edge that samples bit 0
    rises = meas_digital.crossings(tt, data[:, col["v(xrx.ck0)"]], vdd / 2, "rise")
    k0 = int(np.argmin(abs(rises - (t_s0 - ap))))
    t_first = float(rises[k0]) + ap
    out["sample_offset_ps"] = t_first - t_s0
    with open(os.path.join(lane_dir, "cells.spice")) as f:
        caps = meas_digital.lane_captures(f.read(), lambda p_: "v(clkb)" if p_ == "clkb" else f"v(xrx.{p_})")
    spec = os.path.join(lane_dir, "meas.spec")
    with open(spec, "w") as f:
        f.write(f"ui_ps = {UI}\nt_first_ps = {t_first - ap:.3f}\naperture_ps = {ap:.3f}\n")
        f.write(f"eye_window_ps = {EYE_WINDOW_PS:g}\n")
        for c_ in ("ck0", "ck90", "ck180", "ck270"):
            f.write(f"{c_} = v(xrx.{c_})\n")
        f.write(f"warmup = {WARMUP}\nnbits = {checked_end}\n")
        f.write("bits = " + "".join(map(str, bits)) + "\n")
        for k in range(4):
            f.write(f"h1p_{k} = {h1p[codes.h1]:.4f}\nh1n_{k} = {h1n[codes.h1]:.4f}\n")
            f.write(f"sum{k}p = v(xrx.sum{k}p)\nsum{k}n = v(xrx.sum{k}n)\n")
        f.write(f"vdd = {vdd}\n")
        for j in range(8):
            f.write(f"q{j} = v(q{j})\n")
        f.write("clkb = v(clkb)\nmax_offset = 64\n")
        f.write(f"t_launch_first_ps = {prbs.bit_centre_ps(0, T_FIRST):.3f}\n")
        f.write(f"pad_delay_ps = {out['pad_delay_ps']:.3f}\n")
        f.write(f"t_stop_ps = {t_stop_ps(nbits):.1f}\n")
        f.write(f"ivdd = ivdd\nt_a_ps = {t_first + WARMUP * UI:.3f}\nt_b_ps = {t_first + checked_end * UI:.3f}\n")
        f.write(f"t_setup_ps = {flop['setup']:.3f}\nt_hold_ps = {flop['hold']:.3f}\n")
        f.write(f"t_from_ps = {t_first + WARMUP * UI:.3f}\nt_to_ps = {t_first + checked_end * UI:.3f}\n")
        for i, (dd, cc, e) in enumerate(caps):
            f.write(f"capture_{i} = {dd} {cc} {e}\n")
    figs = {}
    figs.update(meas("eye", wave, spec, ["eye_inner_mv", "eye_window_ps"]))
    figs.update(pattern_eye(t_p, sums_p, t_s0, h1p[codes.h1], h1n[codes.h1], taps["h2"][codes.h2],
                            taps["h3"][codes.h3], bits, checked_end, pulse_dir))
    figs.update(meas("errors", wave, spec, ["bit_errors", "bits_checked", "ebits_seen", "ebits_ones"]))
    figs.update(meas("latency", wave, spec, ["latency_ui"]))
    figs.update(meas("energy", wave, spec, ["energy_pj"]))
    out.update(figs)

    # the handover to the logic. q and eq change just after clkb's rising edge; the
    # logic samples them on clkb's falling edge. The window: least time from a q/eq change to that edge,
    # and from it to the next change (no flop setup or hold subtracted: the logic's own need is the row).
    spec2 = os.path.join(lane_dir, "handover.spec")
    with open(spec) as f, open(spec2, "w") as g:
        for line in f:
            if not line.startswith(("capture_", "t_setup_ps", "t_hold_ps")):
                g.write(line)
        g.write("t_setup_ps = 0\nt_hold_ps = 0\n")
        for i, q in enumerate([f"v(q{j})" for j in range(8)] + ["v(eq0)", "v(eq1)"]):
            g.write(f"capture_{i} = {q} v(clkb) fall\n")
    hv = meas("slack", wave, spec2, ["capture_slack_ps"])
    out["handover_slack_ps"] = hv["capture_slack_ps"]
    # the word clock: clkw = clkb / 2 toggles on every falling edge of clkb in the checked window
    clkb = data[:, col["v(clkb)"]]
    falls = meas_digital.crossings(tt, clkb, vdd / 2, "fall")
    falls = falls[(falls > t_first + WARMUP * UI) & (falls < t_first + checked_end * UI)]
    if not meas_digital.clkw_toggles(tt, {"clkw": data[:, col["v(clkw)"]]}, falls, vdd):
        raise sr.RunError("lane: clkw does not toggle on every falling edge of clkb")

    # design review L5: the decision nets while their mux-latches hold them (each d and its complement,
    # held while the slice's phase is low), the worst move from the rail; L6: the error slicer's SR latch,
    # its worst runt (an output that ends a cycle where it began it) and its resolution from ck0's edge
    spec3 = os.path.join(lane_dir, "held.spec")
    with open(spec3, "w") as f:
        f.write(f"vdd = {vdd}\nt_from_ps = {t_first + WARMUP * UI:.3f}\nt_to_ps = {t_first + checked_end * UI:.3f}\n")
        for k, c_ in enumerate(("ck0", "ck90", "ck180", "ck270")):
            f.write(f"held_d{k} = v(xrx.d{k}) v(xrx.{c_})\nheld_d{k}b = v(xrx.d{k}b) v(xrx.{c_})\n")
        f.write("outp = v(xrx.e)\noutn = v(xrx.eb)\nclock = v(xrx.ck0)\n")
    hd = meas("held", wave, spec3, ["held_sag_mv", "held_spans"])
    out.update({k: v for k, v in hd.items() if k.startswith("held_")})
    lt = meas("latch", wave, spec3, ["latch_runt_mv", "latch_resolve_ps", "latch_cycles", "latch_runt_cycles"])
    out.update({"err_runt_mv": lt["latch_runt_mv"], "err_resolve_ps": lt["latch_resolve_ps"],
                "err_cycles": lt["latch_cycles"], "err_runt_cycles": lt["latch_runt_cycles"]})

    # design review R7: the tap-2 loop, from a slice's buffered clock edge to its decision d (the worst
    # over the run) plus the summer's tap settling (summer_tap.sp at this corner), against 2 UI
    loop = 0.0
    for k, ckn in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        edges = meas_digital.crossings(tt, data[:, col[f"v(xrx.{ckn})"]], vdd / 2, "rise")
        edges = edges[(edges > t_first + WARMUP * UI) & (edges < t_first + checked_end * UI)]
        xs = meas_digital.crossings(tt, data[:, col[f"v(xrx.d{k})"]], vdd / 2)
        delays = []
        for e in edges:
            after = xs[(xs > e) & (xs < e + 2 * UI)]
            if after.size:
                delays.append(float(after[0] - e))
        if not delays:
            raise sr.RunError(f"lane: tap-2 loop: d{k} never changes within 2 UI of a {ckn} edge "
                              f"({len(edges)} edges in the checked bits)")
        loop = max(loop, max(delays))
    out["ck_to_d_ps"] = loop
    out["tap2_loop_ps"] = loop + settle

    # 7. the model on the same bits and codes, at the lane's own instant, read as meas/ reads the lane
    instant_lane = t_first - prbs.bit_centre_ps(0, T_FIRST)
    rp = model("replay", fits_path, ["--code", code, "--h1", codes.h1, "--h2", codes.h2, "--h3", codes.h3,
                                     "--thr", codes.t, "--trims", ",".join(str(int(sweep[f"trim_{n}"])) for n in TRIMS),
                                     "--samples", os.path.join(run_dir, "model_samples.txt"),
                                     "--instant", f"{instant_lane:.4f}", "--bits", "".join(map(str, bits)),
                                     "--warmup", WARMUP, "--nbits", checked_end, "--window", f"{EYE_WINDOW_PS:g}",
                                     "--against", f"{out['eye_inner_mv']:.6g}"],
               run_dir, ["eye_inner_mv", "eye_point_mv", "model_err_pct"])
    out["model_replay_instant_ps"] = instant_lane
    out["model_replay_eye_inner_mv"] = rp["eye_inner_mv"]
    out["model_replay_eye_point_mv"] = rp["eye_point_mv"]
    out["model_err_pct"] = rp["model_err_pct"]
    for k, v in out.items():
        sr.eprint(f"lane: {k} = {v:.6g}")

    # the error slicer at the trained T: the capture slack of e needs e's edges
    e_edges = meas_digital.crossings(tt, data[:, col["v(xrx.e)"]], vdd / 2)
    e_edges = e_edges[(e_edges > t_first + WARMUP * UI) & (e_edges < t_first + checked_end * UI)]
    out["e_edges"] = len(e_edges)
    out["e_ones_share"] = out["ebits_ones"] / out["ebits_seen"] if out["ebits_seen"] > 0 else 0.0
    if len(e_edges) < E_EDGES or not 0 < out["ebits_ones"] < out["ebits_seen"]:
        raise sr.RunError(f"lane: at the trained T (code {codes.t}) e crosses {len(e_edges)} times in the checked "
                          f"bits and is read 1 in {out['ebits_ones']:g} of {out['ebits_seen']:g} error bits: "
                          f"it does not toggle, and its capture cannot be timed")
    out.update(meas("slack", wave, spec, ["capture_slack_ps"]))
    for k, v in out.items():
        print(f"{k} = {v:.6g}", flush=True)
