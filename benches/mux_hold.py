#!/usr/bin/env python3
"""The mux-latch's hold test (design review R1): while clk is low, d keeps its side of mid-rail.

    python3 benches/mux_hold.py [--corner tt] [--dir DIR]

Runs benches/mux_hold.sp: the mux-latch holds a 1 and then a 0 while every input it selects moves, and
passes data again once clk rises. Exit 0 and 'mux_hold: d holds ...' when both holds keep their side of
mid-rail and both open phases follow the data; exit 1 and 'mux-latch does not hold' (or 'does not pass
data') otherwise; exit 2 when the simulation fails.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun as sr  # noqa: E402
import meas_digital as md  # noqa: E402

FIGS = ["mux_hold_low_v", "mux_hold_high_v", "mux_open_low_v", "mux_open_high_v", "vdd_v"]


def main():
    a, corner, run_dir = sr.dev_cli("the mux-latch's hold test", "mux_hold")
    try:
        f = md.run_deck("mux_hold.sp", corner, sr.prepare(run_dir, corner), FIGS)
    except sr.RunError as e:
        sr.eprint("FAILED:", e)
        return 2
    mid = f["vdd_v"] / 2
    print(f"held 1: d at least {f['mux_hold_low_v']:.3f} V; held 0: d at most {f['mux_hold_high_v']:.3f} V; "
          f"open: d {f['mux_open_low_v']:.3f} V, then {f['mux_open_high_v']:.3f} V (mid-rail {mid:.3f} V)")
    if f["mux_open_low_v"] > mid or f["mux_open_high_v"] < mid:
        print("mux_hold: the mux-latch does not pass data while clk is high")
        return 1
    if f["mux_hold_low_v"] < mid or f["mux_hold_high_v"] > mid:
        print("mux_hold: the mux-latch does not hold d while clk is low")
        return 1
    print(f"mux_hold: d holds at {corner.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
