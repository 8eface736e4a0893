#!/usr/bin/env python3
"""Bench 'capture' (design review R2): the demux's capture slack on the short mux+demux bench.

    python3 benches/capture_check.py [--corner tt] [--at pair_wire=2] [--dir DIR]

Runs benches/clkbuf.sp (the clock buffer at its loads, and the delay by which the bench places its
phases), benches/flop.sp (the capture flops' setup and hold at this corner, by bisection) and
benches/capture.sp (the four mux-latches in their ring into the demux, StrongARM-like inputs at the lane's
timing), and reads from the demux netlist the clock edge each input is captured on
(meas_digital.captures), so a capture wired to the wrong edge is measured on that edge. Prints the
figures (capture_slack_ps, demux_ok, demux_bytes, the flops' times and the clock buffer's); the rows
capture_slack_short and demux_bytes judge them. Exits non-zero only when a simulation fails.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun as sr  # noqa: E402
import meas_digital as md  # noqa: E402


def main():
    a, corner, run_dir = sr.dev_cli("design review R2: capture slack of the short mux+demux bench", "capture_check")
    try:
        sr.prepare(run_dir, corner)
        figs = md.clkbuf(corner, sr.prepare(os.path.join(run_dir, "clkbuf"), corner))
        flop = md.flop_times(corner, sr.prepare(os.path.join(run_dir, "flop"), corner))
        figs.update({"flop_setup_ps": flop["setup"], "flop_hold_ps": flop["hold"]})
        figs.update(md.capture(corner, run_dir, flop, figs["clkbuf_src_delay_ps"]))
    except sr.RunError as e:
        sr.eprint("FAILED:", e)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
