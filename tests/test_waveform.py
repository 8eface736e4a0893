#!/usr/bin/env python3
"""spicerun.drop_repeats and meas_channel.load_pulse on hand-made waveforms (make test)."""
import os
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import meas_channel  # noqa: E402
import spicerun as sr  # noqa: E402

failures = []


def check(name, ok, detail=""):
    print(f"{'pass' if ok else 'FAIL'}: {name}{': ' + detail if detail and not ok else ''}")
    if not ok:
        failures.append(name)


def raises(fn):
    try:
        fn()
    except sr.RunError as e:
        return str(e)
    return ""


# a breakpoint's repeat: the second row at 2 ps goes, every other row stays in order
wave = np.array([[0, 0.0], [1e-12, 0.1], [2e-12, 0.3], [2e-12, 0.3], [3e-12, 0.2]])
out = sr.drop_repeats(wave, "repeat")
check("repeat dropped", out.shape == (4, 2) and np.array_equal(out[:, 0], [0, 1e-12, 2e-12, 3e-12])
      and np.array_equal(out[:, 1], [0.0, 0.1, 0.3, 0.2]), str(out.tolist()))
# a run of repeats drifting by less than a millionth of the largest value: one row stays
drift = np.array([[0, 0.0], [1e-12, 0.1], [1e-12, 0.1 + 5e-8], [1e-12, 0.1 + 1e-7], [2e-12, 0.3]])
out = sr.drop_repeats(drift, "drift")
check("run of repeats dropped", out.shape == (3, 2) and out[1, 1] == 0.1, str(out.tolist()))
check("no repeat, unchanged", np.array_equal(sr.drop_repeats(wave[[0, 1, 2, 4]], "plain"), wave[[0, 1, 2, 4]]))

# two values at one time (a thousandth of the largest apart), and time that goes back, in either order
two = np.array([[0, 0.0], [1e-12, 0.1], [1e-12, 0.1003], [2e-12, 0.3]])
check("two values at one time", "two different values" in raises(lambda: sr.drop_repeats(two, "two")))
check("two values at one time, swapped", "two different values" in raises(lambda: sr.drop_repeats(two[[0, 2, 1, 3]], "two")))
back = np.array([[0, 0.0], [2e-12, 0.1], [1e-12, 0.2], [3e-12, 0.3]])
check("time goes back", "time goes back at row 3" in raises(lambda: sr.drop_repeats(back, "back")))

# the channel's pulse file, as ngspice's wrdata writes it, with one repeat
with tempfile.TemporaryDirectory() as d:
    t = np.arange(1200) * 0.5e-12
    v = np.sin(t / 1e-10)
    rows = np.column_stack([t, v])
    rows = np.insert(rows, 600, rows[599], axis=0)
    np.savetxt(os.path.join(d, "channel_pulse.txt"), rows, fmt="%.6e")
    tt, vv = meas_channel.load_pulse(d)
    check("pulse file read", len(tt) == 1200 and np.all(np.diff(tt) > 0), f"{len(tt)} rows")
    rows[5, 1] = np.nan
    np.savetxt(os.path.join(d, "channel_pulse.txt"), rows, fmt="%.6e")
    check("pulse file with nan", "not finite" in raises(lambda: meas_channel.load_pulse(d)))

print(f"waveform tests: {len(failures)} failed")
sys.exit(1 if failures else 0)
