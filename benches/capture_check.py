#!/usr/bin/env python3
"""Design review R2: the demux's capture slack on the short mux+demux bench, as a pass/fail check.

    python3 benches/capture_check.py [--corner tt] [--at pair_wire=2] [--dir DIR]

Runs benches/flop.sp (the capture flops' setup and hold at this corner, by bisection) and
benches/capture.sp (the four mux-latches in their ring into the demux, StrongARM-like inputs at the
lane's timing), and reads from the demux netlist the clock edge each input is captured on
(meas_digital.captures), so a capture wired to the wrong edge is measured on that edge. Prints the
figures; exits 1 with 'capture slack below 10 ps' when capture_slack_ps < 10, with 'demux check failed'
when the bytes do not match what was sent or clkw does not toggle on clkb's falling edges, and with 'capture check could not run' when a run fails.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun as sr  # noqa: E402
import meas_digital as md  # noqa: E402

LIMIT_PS = 10.0


def main():
    a, corner, run_dir = sr.dev_cli("design review R2: capture slack of the short mux+demux bench", "capture_check")
    try:
        figs = md.capture(corner, sr.prepare(run_dir, corner))
    except sr.RunError as e:
        sr.eprint("FAILED:", e)
        print("capture check could not run")
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    bad = 0
    if figs["capture_slack_ps"] < LIMIT_PS:
        print("capture slack below 10 ps")
        bad = 1
    if figs["demux_ok"] != 1:
        print("demux check failed: wrong bytes or clkw not toggling")
        bad = 1
    return bad


if __name__ == "__main__":
    sys.exit(main())
