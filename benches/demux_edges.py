#!/usr/bin/env python3
"""Design review R2: the demux takes each decision at least 2 UI after its sample, from its netlist.

Slice k samples on the rising edge of ck(90 k), k UI after ck0's, and its decision reaches the demux as
d_k; the error slicer samples with slice 0, as e (doc/interfaces.md). A decision is valid from about
1 UI after its sample (the StrongARM and the mux-latch) until the slice's next decision, 4 UI on, so the
demux must take it 2 or 3 UI after its sample. This check reads spice/demux.sp, finds the edge that takes
each input (benches/meas_digital.captures) and places it: a phase's rising edge at its own UI, an edge of
the byte clock clkb (either way) at the UI of the phase that clocks clkb's divider.

Exit 0 and 'demux_edges: N captures ...' when all hold; exit 1 naming each capture taken less than 2 UI
(or 4 UI or more) after its sample.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import meas_digital as md  # noqa: E402
import spicerun as sr  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PHASE_UI = {"ck0": 0, "ck90": 1, "ck180": 2, "ck270": 3}
SAMPLE_UI = {"d0": 0, "d1": 1, "d2": 2, "d3": 3, "e": 0}


def divider_phase(text):
    """The phase whose rising edge moves clkb: the clock pin of the dmx_ff whose output is clkb."""
    ports, body = md._subckt(text, "demux")
    for line in body:
        tok = [w for w in line.split() if "=" not in w]
        if tok[0].lower().startswith("x") and tok[-1].lower() == "dmx_ff" and tok[4] == "clkb":
            if tok[2] not in PHASE_UI:
                raise sr.RunError(f"demux: clkb's divider {tok[0]} is clocked by {tok[2]}, not a phase")
            return tok[2]
    raise sr.RunError("demux: no flop drives clkb")


def main():
    with open(os.path.join(ROOT, "spice", "demux.sp")) as f:
        text = f.read()
    try:
        caps = md.captures(text)
        div = divider_phase(text)
    except sr.RunError as e:
        print("demux_edges: FAIL,", e)
        return 1
    bad = []
    for c in caps:
        at = PHASE_UI[c["clock"]] if c["clock"] in PHASE_UI else PHASE_UI[div]
        after = (at - SAMPLE_UI[c["data"]]) % 4 or 4
        where = c["clock"] if c["clock"] in PHASE_UI else f"clkb's {c['edge']} ({div})"
        line = f"{c['inst']} takes {c['data']} on {where}, {after} UI after its sample"
        if not 2 <= after <= 3:
            bad.append(line)
        else:
            print("demux_edges:", line)
    if bad:
        for b in bad:
            print("demux_edges:", b + ": not 2 or 3 UI after")
        print(f"demux_edges: FAIL, {len(bad)} of {len(caps)} captures not 2 or 3 UI after their sample")
        return 1
    print(f"demux_edges: {len(caps)} captures 2 or 3 UI after their sample")
    return 0


if __name__ == "__main__":
    sys.exit(main())
