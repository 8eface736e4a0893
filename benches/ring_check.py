#!/usr/bin/env python3
"""Design review R1 as a pass/fail check: the four-slice ring bench (benches/ring.py) at one corner.

    python3 benches/ring_check.py [--corner tt] [--dir DIR]

Exits 0 when d[n-3] stays steady from t_n - 50 ps to t_n + 20 ps and every decision is right; exits 1
with 'ring: d[n-3] moved inside its window' (or 'ring: wrong decisions') otherwise, and with
'ring check could not run' when a simulation fails.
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
        print("ring check could not run")
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    if figs["ring_margin_ps"] < 0:
        print("ring: d[n-3] moved inside its window")
        return 1
    if figs["ring_errors"] > 0:
        print("ring: wrong decisions")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
