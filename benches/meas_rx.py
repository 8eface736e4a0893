"""Blocks bench, receiver level: the rx's AC at every CTLE code, for design review R9 and the model's pulses
(the blocks bench's and the lane bench's).

The pulse is the response of driver, channel and the whole rx at each code. Since the rx is a linear load on
the pads at its operating point, it comes from smaller runs than one AC of the whole deck:

  channel_source  driver and channel, no transistors: the differential Thevenin source at the far-end pads
                  (open-circuit voltage Voc and output impedance Zout) on the lane's grid
  rx_op           the whole rx behind the bench driver at code 7, clocks stopped and taps at 0 as in the
                  lane's pulse run: its operating point from the latch guesses (rxdeck.nodesets), written;
                  in the blocks bench the rx less its demux (measure, whole)
  rx_ac<code>     the same rx at each code, from that operating point: its input impedance Zin and each
                  summer output over the pads, H_k, on a grid of 30 points a decade. What stands still
                  with the clocks is left out (the demux, and the threshold DACs as sources at rx_op's
                  levels: rxdeck.rx_still); the pulses moved by under 4e-7 of their peak (doc/design-notes.md)

so that the pads see Voc Zin / (Zin + Zout) and summer k that times H_k. Zin and H_k are smooth, and cubic
interpolation from 30 points a decade to the lane's 50 MHz grid moves the pulse at the slicer inputs by
0.0002 % of its peak (a dev comparison against a 50 MHz run, tt). The files pulse_ac<code>.txt then hold
the lane's format for benches/fits.py.

One ngspice session a code: with the code altered between AC runs in one session, the later codes' responses
at slices 0 and 2 came out up to 1 % off (doc/design-notes.md), while a second AC run at the same code in a
session is exact.

R9: the gain at each slicer input over the pad voltage at 8 GHz over 10 MHz, code 7 (rx_peak_db, the worst
slice; rx_peak_sK_db, rx_dc_sK_db), from a three-point AC in rx_ac7's session.
"""
import os

import numpy as np

import rxdeck
import spicerun as sr

AC_DF = 50e6          # the lane's grid (lane.AC_DF, lane.AC_N): 50 MHz to 100 GHz
AC_N = 2000
RX_GRID = "ac dec 30 50meg 120g"     # one point past 100 GHz
CODES = range(8)
SLICES = range(4)
PEAK_CODE = 7


def channel_deck():
    return f"""Unaroll channel as a source: open-circuit voltage and output impedance at the far-end pads
.include header.spice
.include cells.spice
.include levels.spice
* open circuit: the bench driver, 1 V differential AC at its sources
Vsp srcp 0 dc 0 ac 0.5
Vsn srcn 0 dc 0 ac 0.5 180
xdrv srcp srcn txp txn driver
xch txp txn op on channel
* 1 Gohm holds the pads' DC level (the coupling capacitors leave them floating): 1e-7 of Zout
Rop op 0 1g
Ron on 0 1g
* output impedance: the driver's sources at zero, 1 A differential into the pads
Vzp zsp 0 dc 0
Vzn zsn 0 dc 0
xdrz zsp zsn ztp ztn driver
xchz ztp ztn zp zn channel
Rzp zp 0 1g
Rzn zn 0 1g
Iz zn zp dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
ac lin {AC_N} {AC_DF:g} {AC_DF * AC_N:g}
let voc = v(op) - v(on)
let zout = v(zp) - v(zn)
wrdata channel_source.txt voc zout
echo "channel_source_done = 1"
.endc
.end
"""


def rx_deck(code, guesses, optran, control, ac=True, levels=None, front=False):
    """The rx at one CTLE code behind the bench driver, with ammeters into its pads; control runs first,
    then (ac) the AC on RX_GRID written to rx_ac<code>.txt. With levels (rx_op's node voltages), the rx
    less what stands still with the clocks: the demux, and the threshold DACs as sources at their levels
    (rxdeck.rx_still), half the devices; front: the rx less its demux (rxdeck.rx_front)."""
    deck = f"Unaroll rx AC at CTLE code {code}: pads to the slicer inputs, clocks stopped, taps at 0\n"
    deck += ".include header.spice\n.include cells.spice\n.include levels.spice\n"
    deck += "Vdd vdd 0 {vdd}\n"
    deck += "* the bench driver on the pads, 1 V differential AC; ammeters into the pads\n"
    deck += "Vsp srcp 0 dc 0 ac 0.5\nVsn srcn 0 dc 0 ac 0.5 180\nxdrv srcp srcn dp dn driver\n"
    deck += "Vip dp padp 0\nVin dn padn 0\n"
    if levels is None and not front:
        deck += rxdeck.clock_sources() + rxdeck.rx_instance(rxdeck.Codes(ctle=code)) + guesses
    else:
        texts = [sr.read_deck(f"spice/{c}.sp") for c in ("rx", "slice", "errslice")]
        try:
            deck += rxdeck.clock_sources() + "".join(rxdeck.rx_part(rxdeck.Codes(ctle=code), texts, guesses,
                                                                    levels))
        except ValueError as e:
            raise sr.RunError(str(e))
    ctl = ["set num_threads=1", "set wr_singlescale"]
    if optran:
        ctl += ["* operating point: the first of spicerun.OPTRAN (the runner tries the others if it fails)",
                sr.OPTRAN[0]]
    ctl += control
    if ac:
        ctl += [RX_GRID, "let vpad = v(padp) - v(padn)", "let ipad = (i(vip) - i(vin))/2"]
        ctl += [f"let s{k} = v(xrx.sum{k}p) - v(xrx.sum{k}n)" for k in SLICES]
        ctl += [f"wrdata rx_ac{code}.txt vpad ipad s0 s1 s2 s3", f'echo "rx_ac{code}_done = 1"']
    return deck + ".control\n" + "\n".join(ctl) + "\n.endc\n.end\n"


def peak_control():
    """R9: 10 MHz, 4 GHz and 8 GHz."""
    ctl = ["ac lin 3 10meg 8g"]
    for k in SLICES:
        ctl += [f"let g{k} = abs((v(xrx.sum{k}p)-v(xrx.sum{k}n))/(v(padp)-v(padn)))",
                f"let pk{k} = 20*log10(g{k}[2]/g{k}[0])", f"let dc{k} = 20*log10(g{k}[0])",
                f'echo "rx_peak_s{k}_db = $&pk{k}"', f'echo "rx_dc_s{k}_db = $&dc{k}"']
    ctl += ["let pks = vector(4)"] + [f"let pks[{k}] = pk{k}" for k in SLICES]
    return ctl + ["let rx_peak = vecmin(pks)", 'echo "rx_peak_db = $&rx_peak"']


def _read(path, ncols, n=None):
    if not os.path.exists(path):
        raise sr.RunError(f"{path}: missing (the run wrote no response)")
    d = np.loadtxt(path, ndmin=2)
    if d.shape[1] != 1 + 2 * ncols or (n is not None and d.shape[0] != n) or d.shape[0] < 20:
        raise sr.RunError(f"{path}: {d.shape[0]} rows of {d.shape[1]} columns, not {n or 'some'} of "
                          f"{1 + 2 * ncols}")
    f = d[:, 0]
    if abs(f[0] - AC_DF) > 1 or np.any(np.diff(f) <= 0):
        raise sr.RunError(f"{path}: not an increasing grid from {AC_DF:g} Hz")
    cols = [d[:, 1 + 2 * j] + 1j * d[:, 2 + 2 * j] for j in range(ncols)]
    if not all(np.all(np.isfinite(c)) for c in cols):
        raise sr.RunError(f"{path}: a response is not finite")
    return f, cols


def interpolate(fc, yc, f):
    """Cubic Hermite interpolation of complex samples yc at increasing fc, at f (inside fc's span)."""
    if f[0] < fc[0] or f[-1] > fc[-1]:
        raise sr.RunError("rx AC: the lane's grid reaches outside the rx's grid")
    m = np.gradient(yc, fc)
    i = np.clip(np.searchsorted(fc, f) - 1, 0, len(fc) - 2)
    h = fc[i + 1] - fc[i]
    t = (f - fc[i]) / h
    return ((2 * t ** 3 - 3 * t ** 2 + 1) * yc[i] + (t ** 3 - 2 * t ** 2 + t) * h * m[i]
            + (-2 * t ** 3 + 3 * t ** 2) * yc[i + 1] + (t ** 3 - t ** 2) * h * m[i + 1])


def measure(corner, run_dir, codes=CODES, whole=True):
    """Runs the decks, writes pulse_ac<code>.txt in run_dir and returns the R9 figures. whole: rx_op of the
    whole rx, for a bench that goes on to a deck of it (the lane's operating point starts from rx_op's);
    else of the rx less its demux (rx_front), which the AC runs and the compression bench need alone and
    whose operating point costs less (8 against 12 to 15 s at tt)."""
    names = ["channel_source.txt", "rx_op.raw"] + [f"{p}{c}.txt" for p in ("rx_ac", "pulse_ac") for c in codes]
    for name in names:                          # no stale data can stand in for a run
        p = os.path.join(run_dir, name)
        if os.path.exists(p):
            os.remove(p)
    sr.run(channel_deck(), run_dir, name="channel_source", expect=["channel_source_done"])
    with open(os.path.join(run_dir, "cells.spice")) as f:
        latches = rxdeck.nodesets(corner.vdd, f.read())
    # The operating point from the latch guesses, once: with an optran line every later analysis of the
    # session would search again from zero.
    op = ["op", "set filetype=ascii", "write rx_op.raw all", 'echo "rx_op_done = 1"']
    sr.run(rx_deck(PEAK_CODE, latches, True, op, ac=False, front=not whole), run_dir, name="rx_op",
           expect=["rx_op_done"])
    try:
        guesses = rxdeck.nodesets_from_op(os.path.join(run_dir, "rx_op.raw"))
        levels = rxdeck.op_levels(os.path.join(run_dir, "rx_op.raw"))
    except (OSError, ValueError) as e:
        raise sr.RunError(f"rx_op: {e}")
    figs = {}
    for code in codes:
        extra = peak_control() if code == PEAK_CODE else []
        want = [f"rx_ac{code}_done"] + (["rx_peak_db"] if extra else [])
        # Newton from code 7's operating point, the rx less what stands still (rx_deck); the runner's
        # homotopies from the latch guesses on the whole rx when it fails
        try:
            out = sr.run(rx_deck(code, guesses, False, extra, levels=levels), run_dir, name=f"rx_ac{code}",
                         expect=want)
        except sr.RunError:
            sr.eprint(f"rx_ac{code}: no operating point from code {PEAK_CODE}'s; the homotopies of spicerun.OPTRAN")
            out = sr.run(rx_deck(code, latches, True, extra), run_dir, name=f"rx_ac{code}", expect=want)
        figs.update(out)
    f, (voc, zout) = _read(os.path.join(run_dir, "channel_source.txt"), 2, AC_N)
    if abs(f[-1] - AC_DF * AC_N) > 1e3:
        raise sr.RunError("channel_source.txt: not the lane's grid")
    for code in codes:
        fc, cols = _read(os.path.join(run_dir, f"rx_ac{code}.txt"), 6)
        vpad, ipad, sums = cols[0], cols[1], cols[2:]
        if np.any(vpad == 0) or np.any(ipad == 0):
            raise sr.RunError(f"rx_ac{code}.txt: no signal at the pads")
        zin = interpolate(fc, vpad / ipad, f)
        pad = voc * zin / (zin + zout)
        out = [f]
        for h in [pad] + [pad * interpolate(fc, s / vpad, f) for s in sums]:
            out += [h.real, h.imag]
        np.savetxt(os.path.join(run_dir, f"pulse_ac{code}.txt"), np.column_stack(out), fmt="%.10e")
    keep = ["rx_peak_db"] + [f"rx_{kind}_s{k}_db" for k in SLICES for kind in ("peak", "dc")]
    return {k: figs[k] for k in keep}
