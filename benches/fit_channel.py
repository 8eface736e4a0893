#!/usr/bin/env python3
"""Generator of the loss ladder in spice/channel.sp (the values; the comments there are hand-written).

    python3 benches/fit_channel.py          # prints the ladder's element lines
    python3 benches/fit_channel.py --check  # compares its cells with spice/channel.sp's (their order there
                                            # was arranged by hand), exit 1 on a difference

The line's loss per unit length, with the delay taken out (carried by the T line behind the ladder):
    conductor (skin)   R(f) = sqrt(Rdc^2 + Rs^2 f),  Ac8 dB at 8 GHz
    dielectric         G(f) = G8 f / 8 GHz,          Ad8 dB at 8 GHz
R/2 is fitted (least squares, 10 MHz to 25 GHz) by a constant plus high-pass R||L branches with corners
at 0.3, 3 and 30 GHz; G/2 by shunt R-C (Debye) branches at 0.8, 6 and 25 GHz. Every cell is matched to
Z0 = 50 ohm (its shunt part is its series part over Z0^2), so the ladder passes exp(-z/Z0) with little
reflection. Large branches are cut into equal cells and the cells interleaved. SC scales the loss so that
the whole channel (pads and vias included) loses 16.0 dB at 8 GHz.
"""
import re
import sys

import numpy as np

Z0 = 50.0
SC = 0.99
AC8, AD8 = 7.5 * SC, 8.5 * SC
F_SKIN = (0.3e9, 3e9, 30e9)
F_DIEL = (0.8e9, 6e9, 25e9)
N_SKIN = (1, 2, 4)       # cells per skin branch
N_DIEL = (1, 2, 5)       # cells per dielectric branch
F_ONSET = 30e6           # skin onset: Rdc = Rs sqrt(F_ONSET)
DB = 20 / np.log(10)


def g_hp(f, fk):
    x = (f / fk) ** 2
    return x / (1 + x)


def fit():
    f = np.logspace(7, np.log10(25e9), 500)
    rs = 2 * Z0 * AC8 / DB / np.sqrt(8e9)
    rdc = rs * np.sqrt(F_ONSET)
    rc = np.sqrt(rdc ** 2 + rs ** 2 * f)
    gd = 2 * AD8 / DB / Z0 * f / 8e9
    a = np.column_stack([np.ones_like(f)] + [g_hp(f, fk) for fk in F_SKIN])
    x, *_ = np.linalg.lstsq(a, rc / 2, rcond=None)
    b = np.column_stack([g_hp(f, fk) for fk in F_DIEL])
    y, *_ = np.linalg.lstsq(b, gd / 2, rcond=None)
    skin = [(r, r / (2 * np.pi * fk)) for r, fk in zip(x[1:], F_SKIN)]
    diel = [(1 / g, g / (2 * np.pi * fk)) for g, fk in zip(y, F_DIEL)]
    return x[0], skin, diel


def cells(r0, skin, diel):
    out = [("r", r0)] if r0 > 0 else []
    for (r, l), n in zip(skin, N_SKIN):
        out += [("s", r / n, l / n)] * n
    for (r, c), n in zip(diel, N_DIEL):
        out += [("d", r * n, c / n)] * n
    return out


def interleave(cl):
    groups = {}
    for c in cl:
        groups.setdefault(c[:3] if c[0] != "r" else c[:2], []).append(c)
    pos = []
    for g in groups.values():
        for i, c in enumerate(g):
            pos.append(((i + 0.5) / len(g), c))
    pos.sort(key=lambda t: t[0])
    return [c for _, c in pos]


def r3(x):
    return float(f"{x:.3g}")


def eng(x):
    for s, m in (("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if abs(x) >= m * 0.999:
            return f"{x / m:.3g}{s}"
    return f"{x:g}"


def lines():
    r0, sk, di = fit()
    cl = interleave(cells(2 * r0, sk, di))
    out = []
    for k, c in enumerate(cl):
        c = tuple([c[0]] + [r3(v) for v in c[1:]])
        a, b, x, i = f"n{k}", f"n{k + 1}", f"x{k + 1}", k + 1
        if c[0] == "r":
            out.append(f"R{i} {a} {b} {c[1]:g}")
        elif c[0] == "s":
            r, l = c[1], c[2]
            out += [f"R{i}s {a} {b} {r:g}", f"L{i}s {a} {b} {eng(l)}",
                    f"R{i}p {b} {x} {r3(Z0 ** 2 / r):g}", f"C{i}p {x} 0 {eng(r3(l / Z0 ** 2))}"]
        else:
            r, c_ = c[1], c[2]
            out += [f"R{i}d {b} {x} {r:g}", f"C{i}d {x} 0 {eng(c_)}",
                    f"R{i}e {a} {b} {r3(Z0 ** 2 / r):g}", f"L{i}e {a} {b} {eng(r3(c_ * Z0 ** 2))}"]
    return out


def main():
    gen = lines()
    if "--check" not in sys.argv:
        print("\n".join(gen))
        return 0
    # the cells' order in spice/channel.sp was arranged by hand: compare the cells, not their places
    def cellset(items):
        out = {}
        for name, rest in items:
            m = re.match(r"^([RLC])(\d+)([a-z]?)$", name)
            out.setdefault(m.group(2), []).append(m.group(1) + m.group(3) + " " + rest.split()[-1])
        return sorted(" ".join(sorted(v)) for v in out.values())
    with open(__file__.replace("benches/fit_channel.py", "spice/channel.sp")) as f:
        have = [(ln.split()[0], " ".join(ln.split("$")[0].split()[1:])) for ln in f
                if re.match(r"^[RLC]\d+[a-z]? ", ln)]
    want = cellset([(g.split()[0], " ".join(g.split()[1:])) for g in gen])
    got = cellset(have)
    missing = [c for c in want if c not in got]
    extra = [c for c in got if c not in want]
    for c in missing:
        print(f"fit_channel: the fit's cell '{c}' is not in spice/channel.sp")
    for c in extra:
        print(f"fit_channel: spice/channel.sp's cell '{c}' is not the fit's")
    print(f"fit_channel: {len(want) - len(missing)} of {len(want)} ladder cells as generated")
    return 1 if missing or extra else 0

if __name__ == "__main__":
    sys.exit(main())
