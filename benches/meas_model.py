"""The model's block benches: what benches/fits.py needs beside the lane's pulse and the tap table.

    compression(corner, run_dir, code=7) -> rows [linear_mv, output_mv]
    kickback(corner, run_dir, codes, aperture_ps) -> rows [slice, static_mv, aperture_mv]
    slicer_tables(corner, run_dir) -> {'h1p', 'h1n', 'err', 'trim_pos_mv', 'trim_neg_mv'}
    python3 benches/meas_model.py compression|kickback|slicer [--corner tt] [--dir DIR]

Each takes a corner and a run folder of its own and returns the arrays that fits.py reads (the command
writes them as compression.txt, kick.txt or slicer.txt in the folder, in the form `fits.py` takes from
the shell). A failed run raises spicerun.RunError.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import meas_slicer  # noqa: E402
import prbs  # noqa: E402
import rxdeck  # noqa: E402
import spicerun as sr  # noqa: E402

# The compression bench: the lane's first PRBS7 bits through driver, channel and rx. The first 36 hold
# PRBS7's longest runs (seven ones from bit 21, six zeros from bit 28), so the samples reach the lane's
# largest levels; the source returns to idle after the last bit, so the input has a finite span.
COMPRESSION_BITS = 36
COMPRESSION_T_FIRST = 60.0     # ps: bit 0's leading boundary at the source (its tanh edge at rest at 0)
COMPRESSION_TAIL_PS = 520.0    # after the last bit: past its sampling instant (470 ps at tt) at every corner
COMPRESSION_TMAX_PS = 2.0      # 2 ps, half the lane's largest step: 4 ps moved rows on steep edges by up to 0.5 %
# The transient's print step; ngspice's first step is a hundredth of it. At 1 ps, without the demux, Newton
# failed over and over at the first steps (0.01 ps): 1562 iterations in the first 250 ps against 390 at 2 ps
# (tt); rows moved by under 0.0002 mV (doc/design-notes.md).
COMPRESSION_TSTEP_PS = 2.0
COMPRESSION_OFFSETS_PS = (-4.0, -2.0, 0.0, 2.0, 4.0)   # around each instant: the eye's window and its spread
COMPRESSION_AC_DF = 100e6      # the linear reference's AC grid, 100 MHz to 100 GHz: a 10 ns period
COMPRESSION_AC_N = 1000
COMPRESSION_DT_PS = 0.25       # time step of the linear reference
# the SR latches that the transient starts decided (_compression_ics), checked when the quiet span starts
COMPRESSION_LATCHES = [(f"xrx.xs{k}.{p}p", f"xrx.xs{k}.{p}n") for k in range(4) for p in "pn"] + [("xrx.e", "xrx.eb")]
COMPRESSION_QUIET_MV = 1.0     # the summer outputs' largest move from their operating point ...
COMPRESSION_QUIET_PS = 100.0   # ... over this time before the first bit's precursors arrive


def _header(title):
    return f"{title}\n.include header.spice\n.include cells.spice\n.include levels.spice\n"


def _cells(run_dir):
    with open(os.path.join(run_dir, "cells.spice")) as f:
        return f.read()


# ---------------------------------------------------------------- compression
def _compression_levels(bits):
    """The source's level per bit (V a side, open circuit), then idle."""
    return [prbs.AMP_OC_SIDE if b else -prbs.AMP_OC_SIDE for b in bits] + [0.0]


def compression_deck(code, guesses, t_stop, control, levels=None, ics=""):
    """Driver, channel and the rx less its demux at the CTLE code (clocks stopped as in the lane's AC run,
    taps at 0), driven by the compression bits and, in series, a 1 V differential AC source for the linear
    reference; control after the operating point line. With levels (an operating point of this deck,
    rxdeck.op_levels), each StrongARM's threshold DACs are sources at the levels there (rxdeck.rx_front).
    What stands still with the clocks and moves nothing the bench reads is left out: the demux, and the
    DACs with their static codes, two fifths of the deck's devices."""
    deck = _header(f"Unaroll model bench: the chain's compression on the lane's signal, CTLE code {code}")
    deck += (f"* the lane's first {COMPRESSION_BITS} PRBS7 bits at the lane's amplitude, then idle; "
             "the AC sources in series for the linear reference\n")
    deck += prbs.level_lines(_compression_levels(prbs.prbs7(COMPRESSION_BITS)), COMPRESSION_T_FIRST,
                             nodes=("bitp", "bitn"))
    deck += "Vacp srcp bitp dc 0 ac 0.5\nVacn srcn bitn dc 0 ac -0.5\n"
    deck += "Xd srcp srcn txp txn driver\nXc txp txn padp padn channel\n"
    texts = [sr.read_deck(f"spice/{c}.sp") for c in ("rx", "slice", "errslice")]
    try:
        cells, rx = rxdeck.rx_part(rxdeck.Codes(ctle=code), texts, guesses, levels)
    except ValueError as e:
        raise sr.RunError(str(e))
    # the order of a deck's lines orders its matrix; with every latch started decided (ics) it no longer
    # moves the rows (doc/design-notes.md, Lane and benches, items 31 and 32)
    deck += cells + "Vdd vdd 0 {vdd}\n" + rxdeck.clock_sources() + rx + ics
    ctl = ["set num_threads=1", "* operating point: the first of spicerun.OPTRAN (the runner tries the others)",
           sr.OPTRAN[0], "set wr_singlescale"] + control
    return deck + "\n.control\n" + "\n".join(ctl) + "\n.endc\n.end\n"


def _compression_ics(vdd):
    """.ic lines that start the transient with every latch of the rx part decided, in the state of the
    operating point's latch guesses (rxdeck.nodesets): every SR latch outp = 0, outn = vdd; every mux output
    d = 0, db = vdd; the StrongARMs that evaluate with the clocks stopped (slices 2 and 3) with ra = vdd,
    rb = 0, as their SR latches hold. The operating point itself holds some of them at their balance, from
    which the transient resolved them by its rounding (doc/design-notes.md, Lane and benches, item 31);
    ngspice finds the transient's initial point with these nodes held, then lets them go. The AC is taken
    at the operating point, as before."""
    v = f"{vdd:g}"
    out = ["* the transient's initial state: every latch decided (meas_model._compression_ics)"]
    for k in range(4):
        s_ = f"xrx.xs{k}"
        out.append(f".ic v({s_}.pp)=0 v({s_}.pn)={v} v({s_}.np)=0 v({s_}.nn)={v} v(xrx.d{k})=0 v(xrx.d{k}b)={v}")
        if k in (2, 3):
            out.append(f".ic v({s_}.xsap.ra)={v} v({s_}.xsap.rb)=0 v({s_}.xsan.ra)={v} v({s_}.xsan.rb)=0")
    out.append(f".ic v(xrx.e)=0 v(xrx.eb)={v}")
    return "\n".join(out) + "\n"


def _linear(h, levels, n):
    """The linear response (mV) on a grid of COMPRESSION_DT_PS to the source (V) through h (per 1 V
    differential, on the AC grid), over one period of the AC grid. The DC bin takes the first point's real
    part (the coupling capacitors' 16 kHz corner: flat over the period)."""
    t = np.arange(n) * COMPRESSION_DT_PS
    v = 2 * prbs.wave(levels, COMPRESSION_T_FIRST, t)
    spectrum = np.fft.rfft(v)
    full = np.zeros(len(spectrum), complex)
    full[1:COMPRESSION_AC_N + 1] = h
    full[0] = h[0].real
    return np.fft.irfft(full * spectrum, n) * 1e3


def compression(corner, run_dir, code=7, guesses=None):
    """The chain's compression as the lane's signal sees it at the slicer inputs. One ngspice session of
    driver, channel and the rx less its demux at the CTLE code (clocks stopped, taps at 0): its AC from
    the bench driver's sources to each summer output at the operating point, and a transient of the lane's
    first COMPRESSION_BITS PRBS7 bits at the lane's amplitude. Rows (linear_mv, output_mv), one per slice, bit and
    offset: at each bit's sampling instant (its centre at the source plus the peak of the mean pulse over
    the four slices) and COMPRESSION_OFFSETS_PS around it, the same bits through the AC response (the
    model's linear sample, the chain's own gain) and the summer output of the transient, each less its
    level at rest. guesses: .nodeset lines for the operating point, which a session of its own finds first
    (default: rxdeck.nodesets). A bad read raises spicerun.RunError."""
    for name in ("compression_ac.txt", "compression_tran.txt", "compression_latches.txt", "compression_op.raw"):
        if os.path.exists(os.path.join(run_dir, name)):
            os.remove(os.path.join(run_dir, name))
    bits = prbs.prbs7(COMPRESSION_BITS)
    t_stop = COMPRESSION_T_FIRST + COMPRESSION_BITS * prbs.UI_PS + COMPRESSION_TAIL_PS
    # The operating point in a session of its own, and the AC and transient from all of it: with the latch
    # guesses each analysis of a session searched by source stepping again, and from an operating point of
    # the rx alone (no channel nodes) the transient took 400 extra steps in its first 250 ps (233 CPU-s
    # against 71 at tt). The first session has the threshold DACs; their outputs there are the levels of
    # the sources that stand for them in the second.
    op = ["op", "set filetype=ascii", "write compression_op.raw all", 'echo "compression_op_done = 1"']
    if guesses is None:
        guesses = rxdeck.nodesets(corner.vdd, _cells(run_dir))
    sr.run(compression_deck(code, guesses, t_stop, op), run_dir, name="compression_op",
           expect=["compression_op_done"])
    raw = os.path.join(run_dir, "compression_op.raw")
    try:
        levels = rxdeck.op_levels(raw)
        guesses = rxdeck.nodesets_from_op(raw)
    except (OSError, ValueError) as e:
        raise sr.RunError(f"compression_op: {e}")
    sums = [f"v(xrx.sum{k}p)-v(xrx.sum{k}n)" for k in range(4)]
    ctl = [f"ac lin {COMPRESSION_AC_N} {COMPRESSION_AC_DF:g} {COMPRESSION_AC_DF * COMPRESSION_AC_N:g}"]
    ctl += [f"let s{k} = {e}" for k, e in enumerate(sums)] + ["wrdata compression_ac.txt s0 s1 s2 s3"]
    ctl += [f"tran {COMPRESSION_TSTEP_PS:g}p {t_stop:.1f}p 0 {COMPRESSION_TMAX_PS:g}p"]
    ctl += [f"let y{k} = 1e3*({e})" for k, e in enumerate(sums)] + ["wrdata compression_tran.txt y0 y1 y2 y3"]
    ctl += ["wrdata compression_latches.txt " + " ".join(f"v({a}) v({b})" for a, b in COMPRESSION_LATCHES)]
    ctl += ['echo "compression_done = 1"']
    sr.run(compression_deck(code, guesses, t_stop, ctl, levels, _compression_ics(corner.vdd)), run_dir,
           name="compression",
           expect=["compression_done"])

    # the AC: each summer output per 1 V differential at the bench driver's sources
    path = os.path.join(run_dir, "compression_ac.txt")
    d = np.loadtxt(path, ndmin=2)
    if d.shape != (COMPRESSION_AC_N, 9) or not np.all(np.isfinite(d)):
        raise sr.RunError(f"{path}: {d.shape}, not the {COMPRESSION_AC_N} finite rows of the AC grid")
    if abs(d[0, 0] - COMPRESSION_AC_DF) > 1 or abs(d[-1, 0] - COMPRESSION_AC_DF * COMPRESSION_AC_N) > 1e3:
        raise sr.RunError(f"{path}: unexpected frequency grid")
    h = [d[:, 1 + 2 * k] + 1j * d[:, 2 + 2 * k] for k in range(4)]
    n = int(round(1e12 / COMPRESSION_AC_DF / COMPRESSION_DT_PS))
    t = np.arange(n) * COMPRESSION_DT_PS
    # the sampling instant: the peak of the mean pulse over the slices, after the bit's centre at the source
    pulse = np.mean([_linear(hk, [prbs.AMP_OC_SIDE, 0.0], n) for hk in h], axis=0)
    if not pulse.max() > 0:
        raise sr.RunError(f"{path}: the mean pulse has no positive peak")
    t_peak = float(t[int(np.argmax(pulse))]) - prbs.bit_centre_ps(0, COMPRESSION_T_FIRST)
    linear = [_linear(hk, _compression_levels(bits), n) for hk in h]

    # the transient
    path = os.path.join(run_dir, "compression_tran.txt")
    w = np.loadtxt(path, ndmin=2)
    if w.ndim != 2 or w.shape[1] != 5 or len(w) < 100 or not np.all(np.isfinite(w)):
        raise sr.RunError(f"{path}: {w.shape}, not a finite waveform of time and four summer outputs")
    w = sr.drop_repeats(w, path)
    tw = w[:, 0] * 1e12
    if tw[0] != 0 or tw[-1] < t_stop - 1 or np.any(np.diff(tw) <= 0):
        raise sr.RunError(f"{path}: the waveform covers {tw[0]:.1f} to {tw[-1]:.1f} ps, not 0 to {t_stop:.1f}")
    instants = np.array([prbs.bit_centre_ps(i, COMPRESSION_T_FIRST) + t_peak for i in range(len(bits))])
    last = instants[-1] + max(COMPRESSION_OFFSETS_PS)
    if last > tw[-1]:
        raise sr.RunError(f"{path}: the last bit's instant {last:.1f} ps lies past the transient's end")
    # at rest just before the first bit's precursors arrive (the lane's pulse starts about 3 UI before its
    # peak). At ss_cold the two slices whose StrongARMs stand in evaluation rang by up to 1.7 mV at the
    # source's first edge, a time step's ringing gone within 100 ps; the read is well after it.
    quiet = (tw > instants[0] - 4 * prbs.UI_PS - COMPRESSION_QUIET_PS) & (tw < instants[0] - 4 * prbs.UI_PS)
    if quiet.sum() < 10:
        raise sr.RunError(f"{path}: no time before the signal arrives to read the outputs at rest")
    # every SR latch still decided when the signal arrives (the transient started them so)
    path = os.path.join(run_dir, "compression_latches.txt")
    lat = np.loadtxt(path, ndmin=2)
    if lat.shape[1] != 1 + 2 * len(COMPRESSION_LATCHES) or not np.all(np.isfinite(lat)):
        raise sr.RunError(f"{path}: {lat.shape}, not the {len(COMPRESSION_LATCHES)} latches' outputs")
    t_rest = float(tw[quiet][0])
    for j, (a, b) in enumerate(COMPRESSION_LATCHES):
        split = abs(np.interp(t_rest, lat[:, 0] * 1e12, lat[:, 1 + 2 * j] - lat[:, 2 + 2 * j]))
        if split < 0.8 * corner.vdd:
            raise sr.RunError(f"{path}: the latch {a}, {b} stands {split:.3f} V apart at {t_rest:.1f} ps, "
                              "undecided before the signal arrives")
    rows = []
    for k in range(4):
        rest = w[0, 1 + k]
        moved = float(np.abs(w[quiet, 1 + k] - rest).max())
        if moved > COMPRESSION_QUIET_MV:
            raise sr.RunError(f"{path}: summer {k} stood {moved:.2f} mV off its operating point before the "
                              "signal arrived")
        for off in COMPRESSION_OFFSETS_PS:
            at = instants + off
            rows += [[float(a), float(b)] for a, b in zip(np.interp(at, t, linear[k]),
                                                          np.interp(at, tw, w[:, 1 + k]) - rest)]
    r = np.array(rows)
    bad = (np.sign(r[:, 0]) != np.sign(r[:, 1])) | (np.abs(r[:, 1]) < 0.3 * np.abs(r[:, 0])) | \
          (np.abs(r[:, 1]) > 1.3 * np.abs(r[:, 0]))
    if bad.any():
        raise sr.RunError(f"{run_dir}: {int(bad.sum())} of {len(r)} rows with an output of another sign or "
                          "outside 0.3 to 1.3 times the linear sample: not a compression")
    return rows


# ---------------------------------------------------------------- kickback
KICK_LEVELS_MV = [-270, -90, 90, 270]                          # summer input, differential (uniform steps)
KICK_PERIOD_PS = 250.0                                          # one level a clock cycle
KICK_MOVE_PS = 80.0       # the input moves this long after each ideal clock edge, past the aperture


def _code_sources(levels):
    """A source at 0 or vdd on each code net (name -> 0/1), as a register drives a code pin."""
    return "".join(f"Vcd_{k} cd_{k} 0 {'{vdd}' if v else '0'}\n" for k, v in levels.items())


def kick_deck(codes, slice_, t_rise0, t_stop, vdd, levels=None, guesses="", op_only=False):
    """One slice (summer, P and N StrongARMs with their DACs at the codes, mux-latch) on its own phase,
    its two h1 networks on the rails of a code-buffer set of their own; slice 0 also with the error
    slicer and rx's 1 fF of wire on the summer's outputs. Input: a
    differential source behind the CTLE's output resistance at 5/7 vdd, the sum of a DC part (swept with
    the clock stopped) and a PWL part (a level a cycle in the transient, 0 at the start). op_only: the
    operating point alone, written as kick_op.raw. With levels (that operating point's node voltages) the
    threshold DACs, whose codes are static, are sources at their levels there (rxdeck.still_cells), as
    the ring bench has them; guesses: .nodeset lines."""
    lv = rxdeck.code_levels(codes)
    deck = _header(f"Unaroll model bench: StrongARM kickback on summer {slice_}")
    deck += "Vdd vdd 0 {vdd}\n"
    deck += "* bias: the block as built, one output into the summer\n"
    deck += "xbias bx0 iref bx1 bx2 bx3 vdd 0 bias\nVbx0 bx0 0 0\nVbx1 bx1 0 0\nVbx2 bx2 0 0\nVbx3 bx3 0 0\n"
    deck += "Cw_iref iref 0 {1f*cscale}\n"
    pwl = " ".join(f"{t:.3f}p {v:.6g}" for t, v in _kick_pwl(t_rise0, t_stop))
    deck += "* the input: DC part vdc (swept), PWL part (the transient's levels), about 5/7 vdd\n"
    deck += f"Vdc vx 0 dc 0\nVlev vin vx pwl({pwl})\n"
    deck += "Vcm cm 0 {vdd*5/7}\nEp sp cm vin 0 0.5\nEn sn cm vin 0 -0.5\n"
    deck += "Rsp sp inp {295*rscale}\nRsn sn inn {295*rscale}\n"
    deck += "Cw_inp inp 0 {1f*cscale}\nCw_inn inn 0 {1f*cscale}\n"
    deck += rxdeck.clock_sources(t_rise0, t_stop, nodes=("ckin",))
    deck += "* the phase: its clock buffer, rx's 1 fF of wire and the demux's two capture pins\n"
    deck += "xcb ckin ck vdd 0 clkbuf\nCw_ck ck 0 {1f*cscale}\nCl_ck ck 0 0.4f\n"
    deck += "* static decisions: sel, d[n-2] and d[n-3] at 1\n"
    deck += "Vsel sel 0 {vdd}\nVd2 d2 0 {vdd}\nVd2b d2b 0 0\nVd3 d3 0 {vdd}\nVd3b d3b 0 0\n"
    k = slice_
    h1 = ["h1_5", "h1_4", "h1_3", "h1_2", "h1_1", "h1_0"]
    rails = [f"h1{x}{j}" for x in "op" for j in range(7, -1, -1)]
    names = [f"s{k}p{x}" for x in "s543210"] + [f"s{k}n{x}" for x in "s543210"]
    names += ["h2s", "h2_4", "h2_3", "h2_2", "h2_1", "h2_0", "h3s", "h3_4", "h3_3", "h3_2", "h3_1", "h3_0",
              "frc", "fsel"]
    deck += _code_sources({n: lv[n] for n in h1 + names})
    # rx's h1 buffers drive eight networks; a set sized for this slice's two gives them the same rails
    deck += "* the h1 code buffers, sized for the two networks on their rails here, and the rails' wire\n"
    deck += ("xh1 0 0 " + " ".join(f"cd_{n}" for n in h1) + " " + " ".join(rails) +
             " vdd 0 thrdac_buffers networks=2\n")
    deck += "".join(f"Cw_{r} {r} 0 {{1f*cscale}}\n" for r in rails)
    inst = {"xs": ("xs inp inn ck sel d db d2 d2b d3 d3b " + " ".join(rails) + " " +
                   " ".join(f"cd_{n}" for n in names) + " sump sumn iref vdd 0 slice")}
    deck += "Cw_d d 0 {1f*cscale*pair_wire}\nCw_db db 0 {1f*cscale*pair_wire}\n"
    if k == 0:
        enames = ["ts", "t7", "t6", "t5", "t4", "t3", "t2", "t1", "t0", "trs", "tr5", "tr4", "tr3", "tr2",
                  "tr1", "tr0"]
        deck += _code_sources({n: lv[n] for n in enames})
        deck += "* the error slicer on summer 0, and rx's wire on summer 0's outputs\n"
        inst["xes"] = "xes sump sumn ck e eb " + " ".join(f"cd_{n}" for n in enames) + " vdd 0 errslice"
        deck += "Cw_sump sump 0 {1f*cscale}\nCw_sumn sumn 0 {1f*cscale}\n"
    lo, hi = KICK_LEVELS_MV[0], KICK_LEVELS_MV[-1]
    step = KICK_LEVELS_MV[1] - KICK_LEVELS_MV[0]
    if levels is None:
        deck += "".join(line + "\n" for line in inst.values())
    else:
        texts = [sr.read_deck(f"spice/{c}.sp") for c in ("slice", "errslice")]
        dacs = rxdeck.dac_prefixes(*texts)
        try:
            deck += rxdeck.still_cells(*texts)
            deck += "".join(rxdeck.still_line(line, levels, name) + "\n" for name, line in inst.items())
        except ValueError as e:
            raise sr.RunError(str(e))
        left_out = [f"{name}.{d}." for name, line in inst.items() for d in dacs[line.split()[-1]]]
        guesses = rxdeck.nodesets_without(guesses, left_out)
    deck += guesses
    if op_only:
        ctl = ["set num_threads=1", sr.OPTRAN[0], "op", "set filetype=ascii", "write kick_op.raw all",
               'echo "kick_op_done = 1"']
        return deck + "\n.control\n" + "\n".join(ctl) + "\n.endc\n.end\n"
    ctl = ["set num_threads=1", sr.OPTRAN[0],
           f"dc vdc {lo / 1e3:g} {hi / 1e3:g} {step / 1e3:g}", "let vs = 1e3*(v(sump)-v(sumn))",
           "set wr_singlescale", "wrdata kick_static.txt vs",
           f"tran 1p {t_stop:.1f}p 0 2p", "let vs = 1e3*(v(sump)-v(sumn))", "set wr_vecnames",
           "wrdata kick.txt vs v(ck)", 'echo "kick_done = 1"']
    return deck + "\n.control\n" + "\n".join(ctl) + "\n.endc\n.end\n"


def _kick_pwl(t_rise0, t_stop):
    """The transient's input levels (V): 0 through the first cycle, then level i through cycle i + 1."""
    pts = [(0.0, 0.0)]
    prev = 0.0
    for i, mv in enumerate(KICK_LEVELS_MV):
        t = t_rise0 + i * KICK_PERIOD_PS + KICK_MOVE_PS
        pts += [(t, prev), (t + 10.0, mv / 1e3)]
        prev = mv / 1e3
    return pts + [(t_stop, prev)]


# Slices 1, 2 and 3 are one subcircuit with one load (slice.sp, rx.sp), so slice 1's run stands for the
# three; slice 0 carries the error slicer and rx's wire on its summer's outputs.
KICK_RUNS = {0: (0,), 1: (1, 2, 3)}


def kickback(corner, run_dir, codes, aperture_ps):
    """Kickback rows (slice, static_mv, aperture_mv): per input level the summer's output with the clock
    stopped, and at its StrongARMs' aperture (the buffered clock's rising vdd/2 crossing plus
    aperture_ps) with the clock running."""
    t_rise0 = 200.0
    t_stop = t_rise0 + (len(KICK_LEVELS_MV) + 0.6) * KICK_PERIOD_PS
    out = []
    for k, stands_for in KICK_RUNS.items():
        d = sr.prepare(os.path.join(run_dir, f"s{k}"), corner)
        # the operating point with the DACs, written; then the benches with the DACs as its levels
        raw = os.path.join(d, "kick_op.raw")
        if os.path.exists(raw):
            os.remove(raw)
        sr.run(kick_deck(codes, k, t_rise0, t_stop, corner.vdd, op_only=True), d, name="kick_op",
               expect=["kick_op_done"])
        try:
            levels, guesses = rxdeck.op_levels(raw), rxdeck.nodesets_from_op(raw)
        except (OSError, ValueError) as e:
            raise sr.RunError(f"{d}/kick_op: {e}")
        sr.run(kick_deck(codes, k, t_rise0, t_stop, corner.vdd, levels, guesses), d, name="kick",
               expect=["kick_done"])
        static = np.loadtxt(os.path.join(d, "kick_static.txt"), ndmin=2)
        if static.shape != (len(KICK_LEVELS_MV), 2):
            raise sr.RunError(f"{d}/kick_static.txt: {static.shape}, not one row a level")
        with open(os.path.join(d, "kick.txt")) as f:
            names = f.readline().split()
            w = np.loadtxt(f, ndmin=2)
        if w.shape[1] != len(names) or not np.all(np.isfinite(w)) or w[-1, 0] * 1e12 < t_stop - 1:
            raise sr.RunError(f"{d}/kick.txt: unreadable or short waveform")
        t = w[:, 0] * 1e12
        ck = w[:, names.index("v(ck)")]
        half = corner.vdd / 2
        i = np.nonzero((ck[:-1] < half) & (ck[1:] >= half))[0]
        edges = t[i] + (half - ck[i]) * (t[i + 1] - t[i]) / (ck[i + 1] - ck[i])
        for j, mv in enumerate(KICK_LEVELS_MV):
            lo = t_rise0 + (j + 0.75) * KICK_PERIOD_PS
            e = edges[(edges > lo) & (edges < lo + KICK_PERIOD_PS / 2)]
            if len(e) != 1:
                raise sr.RunError(f"{d}/kick.txt: {len(e)} clock edges for level {mv} mV, not one")
            ap = float(np.interp(e[0] + aperture_ps, t, w[:, names.index("vs")]))
            out += [[s_, float(static[j, 1]), ap] for s_ in stands_for]
    return sorted(out)


# ---------------------------------------------------------------- slicer tables
def slicer_tables(corner, run_dir):
    """The slicer's tables for the fit file, from one DC solve of the DACs and one bisection run of the
    StrongARM (meas_slicer): the P and N slicers' h1 tables (mV at h1 codes 0..63; N as the magnitude of
    its negative threshold), the error threshold at codes 128, 192 and 255, and the trim's reach both
    ways at h1 code 0."""
    dac, trips = meas_slicer._measure_trips(corner, run_dir, with_err=True)
    p, n = meas_slicer._h1_curves(dac, trips)
    return {"h1p": [float(v) * 1e3 for v in p[:64]], "h1n": [float(v) * 1e3 for v in n[:64]],
            "err": {c: trips[f"e{c}"] * 1e3 for c in (128, 192, 255)},
            "trim_pos_mv": (trips["tp63"] - trips[0]) * 1e3, "trim_neg_mv": (trips[0] - trips["tn63"]) * 1e3}


def write_rows(path, header, rows, fmt="{:.6g}"):
    with open(path, "w") as f:
        f.write(f"# {header}\n")
        for r in rows:
            f.write(" ".join(fmt.format(v) for v in r) + "\n")


if __name__ == "__main__":
    a, corner, run_dir = sr.dev_cli("the model's block benches at one corner: their rows and tables in the run folder",
                                    "model-meas", [
        (["what"], {"choices": ["compression", "kickback", "slicer"]}),
        (["--code"], {"type": int, "default": 7, "help": "CTLE code (compression)"}),
        (["--aperture"], {"type": float, "default": None, "help": "ps (kickback; default: measured here)"}),
        (["--h1"], {"type": int, "default": 20, "help": "kickback: h1 code"}),
        (["--h2"], {"type": int, "default": -9, "help": "kickback: signed tap 2 code"}),
        (["--h3"], {"type": int, "default": -3, "help": "kickback: signed tap 3 code"}),
        (["--thr"], {"type": int, "default": 110, "help": "kickback: signed error threshold code"})])
    sr.prepare(run_dir, corner)
    try:
        if a.what == "compression":
            rows = compression(corner, run_dir, a.code)
            write_rows(os.path.join(run_dir, "compression.txt"), "linear_mv output_mv", rows)
        elif a.what == "kickback":
            ap = a.aperture
            if ap is None:
                ap = meas_slicer.aperture(corner, sr.prepare(os.path.join(run_dir, "aperture"), corner))
            codes = rxdeck.Codes(ctle=a.code, h1=a.h1, h2=a.h2, h3=a.h3, t=a.thr)
            rows = kickback(corner, run_dir, codes, ap)
            write_rows(os.path.join(run_dir, "kick.txt"), f"slice static_mv aperture_mv (aperture {ap:.3f} ps)", rows)
        else:
            t = slicer_tables(corner, run_dir)
            with open(os.path.join(run_dir, "slicer.txt"), "w") as f:
                for side, key in (("h1", "h1p"), ("h1n", "h1n")):
                    f.writelines(f"{side}_c{c}_mv = {v:.6g}\n" for c, v in enumerate(t[key]))
                f.write(f"err_thr_c128_mv = {t['err'][128]:.6g}\nerr_thr_c192_mv = {t['err'][192]:.6g}\n")
                f.write(f"err_thr_max_mv = {t['err'][255]:.6g}\n")
                f.write(f"trim_pos_mv = {t['trim_pos_mv']:.6g}\ntrim_neg_mv = {t['trim_neg_mv']:.6g}\n")
    except sr.RunError as e:
        sr.eprint("FAILED:", e)
        sys.exit(1)
    print(f"meas_model: {a.what} in {run_dir}")
