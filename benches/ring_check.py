#!/usr/bin/env python3
"""Bench 'ring' (design review R1): the four-slice ring bench (benches/ring.py) at one corner.

    python3 benches/ring_check.py [--corner tt] [--dir DIR]

Prints ring_margin_ps (the least distance of a d[n-3] transition outside its window from t_n - 50 ps to
t_n + 20 ps; negative when one falls inside), ring_errors, ring_checks and ring_h1_code; the rows
ring_hold and ring_decisions judge them. Exits non-zero only when a simulation fails.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun as sr  # noqa: E402
import ring  # noqa: E402


def main():
    a, corner, run_dir = sr.dev_cli("design review R1: the four-slice ring bench", "ring_check")
    try:
        figs = ring.measure(corner, sr.prepare(run_dir, corner))
    except sr.RunError as e:
        sr.eprint("FAILED:", e)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
