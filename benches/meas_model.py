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
import rxdeck  # noqa: E402
import spicerun as sr  # noqa: E402

# DC source of the compression bench, V differential open circuit: the pads see half of it. The lane's
# pads reach +-0.3 V after a long run (0.8 Vppd into the termination: +-0.4 V at DC); the sweep goes past.
COMPRESSION_V = 1.0
COMPRESSION_STEP_V = 0.04
COMPRESSION_SMALL = 0.1   # rows within this share of the range around zero give the chain's DC gain


def _header(title):
    return f"{title}\n.include header.spice\n.include cells.spice\n.include levels.spice\n"


def _cells(run_dir):
    with open(os.path.join(run_dir, "cells.spice")) as f:
        return f.read()


# ---------------------------------------------------------------- compression
def compression(corner, run_dir, code=7, guesses=None):
    """The large-signal transfer of the CTLE and summer chain: a DC differential source of 50 ohm a side
    on the pads, floating, so the termination sets their common mode as the AC-coupled driver leaves it;
    the whole rx behind them at the CTLE code, clocks stopped as in the lane's AC run, taps at 0. Rows
    (linear_mv, output_mv), four a step (one a slice): the summer output that the chain's small-signal DC
    gain predicts for the pad voltage (the gain from the rows within COMPRESSION_SMALL of the range around
    zero), and the summer output found. guesses: .nodeset lines (default: rxdeck.nodesets)."""
    deck = _header("Unaroll model bench: DC transfer of the CTLE and summers")
    deck += "* the pads' source: 50 ohm a side, floating\n"
    deck += "Vd srcp srcn dc 0\nRsp srcp padp 50\nRsn srcn padn 50\n"
    deck += "Vdd vdd 0 {vdd}\n" + rxdeck.clock_sources() + rxdeck.rx_instance(rxdeck.Codes(ctle=code))
    deck += guesses if guesses is not None else rxdeck.nodesets(corner.vdd, _cells(run_dir))
    cols = ["1e3*(v(padp)-v(padn))"] + [f"1e3*(v(xrx.sum{k}p)-v(xrx.sum{k}n))" for k in range(4)]
    ctl = ["set num_threads=1", "* operating point: the first of spicerun.OPTRAN (the runner tries the others)",
           sr.OPTRAN[0], "set wr_singlescale"]
    # two sweeps out from zero, each starting from the operating point the guesses are closest to
    for part, stop, step in (("up", COMPRESSION_V, COMPRESSION_STEP_V), ("down", -COMPRESSION_V, -COMPRESSION_STEP_V)):
        ctl += [f"dc vd 0 {stop:g} {step:g}"] + [f"let c{i} = {c}" for i, c in enumerate(cols)]
        ctl += [f"wrdata compression_{part}.txt " + " ".join(f"c{i}" for i in range(len(cols)))]
    ctl += ['echo "compression_done = 1"']
    deck += "\n.control\n" + "\n".join(ctl) + "\n.endc\n.end\n"
    sr.run(deck, run_dir, name="compression", expect=["compression_done"])
    n = int(round(COMPRESSION_V / COMPRESSION_STEP_V)) + 1
    parts = []
    for part in ("down", "up"):
        d = np.loadtxt(os.path.join(run_dir, f"compression_{part}.txt"), ndmin=2)
        if d.shape != (n, 1 + len(cols)) or not np.all(np.isfinite(d)):
            raise sr.RunError(f"{run_dir}/compression_{part}.txt: {d.shape}, not the {n} points of the sweep")
        parts.append(d[::-1] if part == "down" else d[1:])
    d = np.vstack(parts)
    pad, out = d[:, 1], d[:, 2:]
    small = np.abs(pad) <= COMPRESSION_SMALL * np.abs(pad).max()
    if small.sum() < 3:
        raise sr.RunError(f"{run_dir}: the compression sweep has fewer than 3 points near zero")
    rows = []
    for k in range(4):
        gain = float(np.polyfit(pad[small], out[small, k], 1)[0])
        if not gain > 0:
            raise sr.RunError(f"{run_dir}: summer {k}'s DC gain {gain:.3g} is not positive")
        rows += [[gain * p, float(o)] for p, o in zip(pad, out[:, k])]
    return rows


# ---------------------------------------------------------------- kickback
KICK_LEVELS_MV = [-270, -90, 90, 270]                          # summer input, differential (uniform steps)
KICK_PERIOD_PS = 250.0                                          # one level a clock cycle
KICK_MOVE_PS = 80.0       # the input moves this long after each ideal clock edge, past the aperture


def _code_sources(levels):
    """A source at 0 or vdd on each code net (name -> 0/1), as a register drives a code pin."""
    return "".join(f"Vcd_{k} cd_{k} 0 {'{vdd}' if v else '0'}\n" for k, v in levels.items())


def kick_deck(codes, slice_, t_rise0, t_stop, vdd):
    """One slice (summer, P and N StrongARMs with their DACs at the codes, mux-latch) on its own phase;
    slice 0 also with the error slicer and rx's 1 fF of wire on the summer's outputs. Input: a
    differential source behind the CTLE's output resistance at 5/7 vdd, the sum of a DC part (swept with
    the clock stopped) and a PWL part (a level a cycle in the transient, 0 at the start)."""
    lv = rxdeck.code_levels(codes)
    deck = _header(f"Unaroll model bench: StrongARM kickback on summer {slice_}")
    deck += "Vdd vdd 0 {vdd}\n"
    deck += "* bias: the block as built, one output into the summer\n"
    deck += "xbias bx0 iref bx1 bx2 bx3 vdd 0 bias\nVbx0 bx0 0 0\nVbx1 bx1 0 0\nVbx2 bx2 0 0\nVbx3 bx3 0 0\n"
    deck += "Cw_iref iref 0 {1f*cscale}\n"
    levels = " ".join(f"{t:.3f}p {v:.6g}" for t, v in _kick_pwl(t_rise0, t_stop))
    deck += "* the input: DC part vdc (swept), PWL part (the transient's levels), about 5/7 vdd\n"
    deck += f"Vdc vx 0 dc 0\nVlev vin vx pwl({levels})\n"
    deck += "Vcm cm 0 {vdd*5/7}\nEp sp cm vin 0 0.5\nEn sn cm vin 0 -0.5\n"
    deck += "Rsp sp inp {295*rscale}\nRsn sn inn {295*rscale}\n"
    deck += "Cw_inp inp 0 {1f*cscale}\nCw_inn inn 0 {1f*cscale}\n"
    deck += rxdeck.clock_sources(t_rise0, t_stop, nodes=("ckin",))
    deck += "* the phase: its clock buffer, rx's 1 fF of wire and the demux's two capture pins\n"
    deck += "xcb ckin ck vdd 0 clkbuf\nCw_ck ck 0 {1f*cscale}\nCl_ck ck 0 0.4f\n"
    deck += "* static decisions: sel, d[n-2] and d[n-3] at 1\n"
    deck += "Vsel sel 0 {vdd}\nVd2 d2 0 {vdd}\nVd2b d2b 0 0\nVd3 d3 0 {vdd}\nVd3b d3b 0 0\n"
    k = slice_
    names = ["h1_5", "h1_4", "h1_3", "h1_2", "h1_1", "h1_0"]
    names += [f"s{k}p{x}" for x in "s543210"] + [f"s{k}n{x}" for x in "s543210"]
    names += ["h2s", "h2_4", "h2_3", "h2_2", "h2_1", "h2_0", "h3s", "h3_4", "h3_3", "h3_2", "h3_1", "h3_0",
              "frc", "fsel"]
    deck += _code_sources({n: lv[n] for n in names})
    deck += ("xs inp inn ck sel d db d2 d2b d3 d3b " + " ".join(f"cd_{n}" for n in names) +
             " sump sumn iref vdd 0 slice\n")
    deck += "Cw_d d 0 {1f*cscale*pair_wire}\nCw_db db 0 {1f*cscale*pair_wire}\n"
    if k == 0:
        enames = ["ts", "t7", "t6", "t5", "t4", "t3", "t2", "t1", "t0", "trs", "tr5", "tr4", "tr3", "tr2",
                  "tr1", "tr0"]
        deck += _code_sources({n: lv[n] for n in enames})
        deck += "* the error slicer on summer 0, and rx's wire on summer 0's outputs\n"
        deck += "xes sump sumn ck e eb " + " ".join(f"cd_{n}" for n in enames) + " vdd 0 errslice\n"
        deck += "Cw_sump sump 0 {1f*cscale}\nCw_sumn sumn 0 {1f*cscale}\n"
    lo, hi = KICK_LEVELS_MV[0], KICK_LEVELS_MV[-1]
    step = KICK_LEVELS_MV[1] - KICK_LEVELS_MV[0]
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
        sr.run(kick_deck(codes, k, t_rise0, t_stop, corner.vdd), d, name="kick", expect=["kick_done"])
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
