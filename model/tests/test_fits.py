#!/usr/bin/env python3
"""Known answers of benches/fits.py: a rational chain of known poles and zeros is found again from its
response on the lane's AC grid; known compression and kick lines are recovered; the P and N slicers take
their own h1 tables in the file; bad inputs are refused."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "../../benches"))
import numpy as np  # noqa: E402

import fits  # noqa: E402
import lane  # noqa: E402

failed = []


def check(what, ok, detail=""):
    print(f"{'ok  ' if ok else 'FAIL'} {what} {detail}", file=sys.stderr)
    if not ok:
        failed.append(what)


def refused(what, call):
    try:
        call()
    except fits.FitError as e:
        check(f"refused: {what}", True, f"({e})")
        return
    check(f"refused: {what}", False)


# a chain like the CTLE and summer: four poles (one pair), three zeros, on the AC run's grid
f = lane.AC_DF * np.arange(1, lane.AC_N + 1)
poles = np.array([-15.0, -5.4, -31.8 + 22.2j, -31.8 - 22.2j])
zeros = [400.0, -27.8, -1.3]
gain = 0.77
h = [fits.response(f / 1e9, poles, zeros, gain * (1 + 0.01 * k)) for k in range(4)]
pad = 1 / (1 + 1j * f / 6e9) ** 3          # a smooth pad response, for the weight
weight = np.abs(pad) / np.abs(pad).max()
found, residues = fits.vector_fit(1j * f / 1e9, h, weight, n_poles=4)
order = np.argsort([p.imag * 1000 + p.real for p in found])
want = np.sort_complex(poles)
got = np.sort_complex(found)
check("four poles found", len(found) == 4)
check("poles within 1e-6", np.all(np.abs(got - want) <= 1e-6 * np.abs(want)), f"{got}")
for k in range(4):
    z, g = fits.zeros_gain(found, residues[k])
    check(f"slice {k}: DC gain", abs(g - gain * (1 + 0.01 * k)) < 1e-9, f"{g}")
    check(f"slice {k}: zeros", np.allclose(np.sort_complex(np.array(z)), np.sort_complex(np.array(zeros)), rtol=1e-5),
          f"{z}")

# the time-domain chain against the closed form of one pole (a ramp over the first step, then 1)
u = np.ones(200)
u[0] = 0
y = fits.chain_filter(u, 0.5, [-10.0], [], 1.0)
tau = 1 / (2 * np.pi * 10e-3)
t = np.arange(200) * 0.5
want_y = 1 - tau / 0.5 * (np.exp(-(t - 0.5) / tau) - np.exp(-t / tau))
check("one pole in time", np.abs(y[1:] - want_y[1:]).max() < 1e-12)

# compression: a Rapp curve behind a gain of 1.1 is found again, slope included
x = np.linspace(-400, 400, 81)
knee, order_, slope, worst = fits.compression_fit(np.column_stack([x, 1.1 * fits.rapp(x, 250.0, 1.7)]))
check("compression knee", abs(knee - 250) < 2.5, f"{knee}")
check("compression order", abs(order_ - 1.7) < 0.05, f"{order_}")
check("compression slope", abs(slope - 1.1) < 0.01, f"{slope}")
check("compression fit error", worst < 0.2, f"{worst} %")

# kick: a line per slice, offsets of both signs
rows = [(k, v, (0.9 - 0.02 * k) * v + (k - 1.5)) for k in range(4) for v in np.linspace(-200, 200, 9)]
g, o, w = fits.kick_fit(rows)
check("kick gains", np.allclose(g, [0.9, 0.88, 0.86, 0.84]), f"{g}")
check("kick offsets", np.allclose(o, [-1.5, -0.5, 0.5, 1.5]), f"{o}")

# error table: the h1 table below code 64, monotone through the measured points above
h1 = 2.0 * np.arange(64)
e = fits.err_table(h1, {128: 250.0, 192: 355.0, 255: 455.0})
check("error table: h1 below 64", np.array_equal(e[:64], h1))
check("error table: measured points", e[128] == 250.0 and e[192] == 355.0 and e[255] == 455.0)
check("error table: monotonic", np.all(np.diff(e) > 0))

# the fit file: the P slicers take the P table, the N slicers their own
import tempfile  # noqa: E402
chains = {"pad": (-50.0, 0.5, {c: np.linspace(0, 1, 32) for c in fits.CODES}),
          "chains": {c: (poles, [(zeros, gain)] * 4) for c in fits.CODES}, "err_pct": {c: 0.0 for c in fits.CODES}}
h1n = 2.1 * np.arange(64) + 0.5
taps = {t_: {c: 1.5 * c for c in range(-31, 32)} for t_ in ("h2", "h3")}
with tempfile.TemporaryDirectory() as d:
    path = os.path.join(d, "fits.txt")
    fits.write(path, "tt", chains, h1, h1n, e, taps, 1.0, (300.0, 1.5), ([0.9] * 4, [0.0] * 4))
    text = open(path).read()
arrays, name = {}, ""
for line in text.split("\n"):
    if line.startswith("h1.") and "[" in line:
        name = line.split("[")[0]
        arrays[name] = [float(v) for v in line.split("=", 1)[1].split()]
    elif line.startswith("+ ") and name:
        arrays[name] += [float(v) for v in line[2:].split()]
    else:
        name = ""
check("fit file: P slicers take the P table", all(np.allclose(arrays[f"h1.s{k}p_mv"], h1) for k in range(4)))
check("fit file: N slicers take the N table", all(np.allclose(arrays[f"h1.s{k}n_mv"], h1n) for k in range(4)))

# refusals
refused("compression with too few rows", lambda: fits.compression_fit([[0, 0], [1, 1]]))
refused("compression falling", lambda: fits.compression_fit(np.column_stack([x, -x])))
refused("kick with a slice missing", lambda: fits.kick_fit([r for r in rows if r[0] != 2]))
refused("error table without code 255", lambda: fits.err_table(h1, {128: 250.0}))
refused("error table not rising", lambda: fits.err_table(h1, {128: 250.0, 192: 240.0, 255: 455.0}))
refused("tap table with a code missing", lambda: fits.tap_table({"h2": {c: c for c in range(-30, 32)}}, "h2"))
refused("AC file missing", lambda: fits.read_ac("/nonexistent/pulse_ac0.txt"))

print(f"{'FAILED: ' + ', '.join(failed) if failed else 'all passed'}", file=sys.stderr)
sys.exit(1 if failed else 0)
