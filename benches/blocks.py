"""Bench 'blocks': every block of the lane measured at one corner.

Each block's measurement lives in its own module (meas_<block>.py) and runs in a sub-folder of the run
folder. This module runs them in turn, prints every figure as 'name = number', and fails when any of
them fails: a block that could not be measured is never left out silently.

Figures that the model would print (train_cycles, train_flags, eye_width_ui) are not printed here: the
model is not built yet, and those rows stand in signoff/pending.
"""
import os

import spicerun as sr

import meas_channel
import meas_ctle
import meas_summer
import meas_slicer
import meas_digital
import meas_rx

# (sub-folder, function): the order is cheapest first, so a broken kit shows early.
PARTS = [
    ("channel", meas_channel.measure),
    ("ctle", meas_ctle.measure),
    ("ctle_cal", meas_ctle.measure_cal),
    ("summer", meas_summer.measure),
    ("slicer", meas_slicer.measure),
    ("digital", meas_digital.measure),
    ("rx", meas_rx.measure),
]


def main(corner, run_dir, parts=None):
    """parts: sub-folder names to run (while designing); None runs them all."""
    unknown = set(parts or ()) - {sub for sub, _ in PARTS}
    if unknown:
        raise sr.RunError("blocks: no part named " + ", ".join(sorted(unknown)))
    failed = []
    for sub, fn in PARTS:
        if parts and sub not in parts:
            continue
        d = sr.prepare(os.path.join(run_dir, sub), corner)
        try:
            figs = fn(corner, d)
        except sr.RunError as e:
            sr.eprint(f"FAILED: blocks/{sub}: {e}")
            failed.append(sub)
            continue
        for k, v in figs.items():
            print(f"{k} = {v:.6g}", flush=True)
    if failed:
        raise sr.RunError("blocks that could not be measured: " + ", ".join(failed))
