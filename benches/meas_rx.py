"""Blocks bench, receiver level: design review R9 (rx AC at each slicer input) and R1 (the ring bench).

R9. The CTLE's peaking measured on the bare leaf can pass while the summers' poles take half of it back.
    This AC run drives the whole rx at its pads (code 7, taps at 0, clocks stopped) and prints, at each
    slicer input (each summer's output), the gain at 8 GHz over the gain at 10 MHz, and the worst of the
    four: rx_peak_db. The bench driver (50 ohm a side, AC coupled) drives the pads, so the termination
    sets their DC level, and the ratio is taken against the pad voltage itself.
R1. See ring.py.
"""
import os

import rxdeck
import spicerun as sr
import ring


def rx_ac(corner, run_dir):
    deck = "Unaroll rx AC: gain at each slicer input over the pad voltage (design review R9)\n"
    deck += ".include header.spice\n.include cells.spice\n.include levels.spice\n"
    deck += "Vdd vdd 0 {vdd}\n"
    deck += "* the bench driver (50 ohm a side, AC coupled) drives the pads; term sets their DC level\n"
    deck += "Vsp srcp 0 DC 0 AC 0.5\nVsn srcn 0 DC 0 AC -0.5\nxdrv srcp srcn padp padn driver\n"
    deck += "* clocks stopped: ck0, ck90 low and ck180, ck270 high (their StrongARMs load as in that state)\n"
    deck += rxdeck.clock_sources()
    deck += rxdeck.rx_instance(rxdeck.Codes(ctle=7))
    with open(os.path.join(run_dir, "cells.spice")) as f:
        deck += rxdeck.nodesets(corner.vdd, f.read())
    meas = []
    for k in range(4):
        meas.append(f"let g{k} = abs((v(xrx.sum{k}p)-v(xrx.sum{k}n))/(v(padp)-v(padn)))")
        meas.append(f"let pk{k} = 20*log10(g{k}[2]/g{k}[0])")
        meas.append(f"let dc{k} = 20*log10(g{k}[0])")
        meas.append(f'echo "rx_peak_s{k}_db = $&pk{k}"')
        meas.append(f'echo "rx_dc_s{k}_db = $&dc{k}"')
    body = "\n".join(meas)
    deck += f"""
.control
set num_threads=1
* operating point: the first of spicerun.OPTRAN (the runner tries the others if it fails)
{sr.OPTRAN[0]}
* three points: 10 MHz (the low-frequency gain), 4 GHz and 8 GHz (Nyquist)
ac lin 3 10meg 8g
{body}
let pks = vector(4)
let pks[0] = pk0
let pks[1] = pk1
let pks[2] = pk2
let pks[3] = pk3
let rx_peak = vecmin(pks)
echo "rx_peak_db = $&rx_peak"
.endc
.end
"""
    return sr.run(deck, run_dir, name="rx_ac", expect=["rx_peak_db"] + [f"rx_peak_s{k}_db" for k in range(4)])


def measure(corner, run_dir):
    figs = {}
    figs.update(rx_ac(corner, sr.prepare(os.path.join(run_dir, "ac"), corner)))
    figs.update(ring.measure(corner, sr.prepare(os.path.join(run_dir, "ring"), corner)))
    return figs
