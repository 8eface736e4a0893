#!/usr/bin/env python3
"""Test patterns and the bench driver's sources for Unaroll.

Patterns, as sequences of bits s[0], s[1], ... in the order they are sent:
    PRBS7    x^7 + x^6 + 1     s[n] = s[n-7] xor s[n-6]     period 127
    PRBS31   x^31 + x^28 + 1   s[n] = s[n-31] xor s[n-28]   period 2^31 - 1 (not inverted)
A seed is the first bits sent, MSB first: seed bit k-1 is s[0] (k = 7 or 31). Any checker that predicts a
bit from the received ones by the same recurrence locks to either pattern from any seed.

The driver (benches/driver.sp) is a source of 50 ohm per side behind 100 nF. Its open-circuit voltage per
side is written here as the behavioural sources that feed srcp and srcn:
    into 50 ohm per side the source delivers half of its open-circuit voltage, so for 0.8 Vppd at the load
    (+-0.4 V differential, +-0.2 V per side) each side swings +-0.4 V open circuit (+-0.8 V differential
    open circuit): AMP_OC_SIDE = VPPD_LOAD / 2.
    srcn is always the negative of srcp: the sources carry no common mode (the coupling capacitors take
    whatever common mode the receiver sets).
Edges: each change of level is a tanh step, 0.5 + 0.5 tanh((t - tb) / EDGE_TAU_PS), centred on the bit
boundary tb, 16 ps from 10 to 90 % (EDGE_1090_PS), so every bit is exactly one UI wide at its 50 % points;
a bit's centre is half a UI after its leading boundary. Before the first bit the sources rest at the idle
level, 0 V on both sides (no differential, no common mode), so the operating point leaves no charge on the
coupling capacitors that the data would not have; the first edge goes from idle to the first bit's level.
The sources are B sources of time, not PWL: a PWL corner is a simulator breakpoint, and the time steps
that ngspice cuts after each one cost the lane about a fifth of its transient (doc/design-notes.md). The
same waveform, sampled by wave(), gives the bit's spectrum wherever a bench needs it.

Use from a bench script:
    import prbs
    bits = prbs.prbs7(560)                                # fixed seed SEED_PRBS7_LANE
    text = prbs.source_lines(bits, t_first_ps=200.0)     # two B source lines, srcp and srcn
    t_c0 = prbs.bit_centre_ps(0, 200.0)                  # launch time of bit 0 (its centre at the source)
or from the shell:
    python3 benches/prbs.py bits prbs7 16
    python3 benches/prbs.py sources prbs7 560 --t-first 200
    python3 benches/prbs.py pulse --t-first 100
    python3 benches/prbs.py idle
    python3 benches/prbs.py check
"""
import argparse
import math
import sys

import numpy as np

UI_PS = 62.5            # 16 Gb/s
EDGE_1090_PS = 16.0     # 10-90 % of each tanh edge
EDGE_TAU_PS = EDGE_1090_PS / (2 * math.atanh(0.8))   # 7.28 ps: tanh(x) runs from -0.8 to 0.8 over 2.197
VPPD_LOAD = 0.8         # differential peak-to-peak into 50 ohm per side
AMP_OC_SIDE = VPPD_LOAD / 2   # 0.4 V: open-circuit amplitude per side (half of it reaches a 50 ohm load)
NODES = ("srcp", "srcn")      # the driver's source inputs

# Fixed, named seeds (the first bits sent, MSB first). Never zero.
SEED_PRBS7_LANE = 0b1011101                              # the lane's PRBS7 run and the model's replay
SEED_PRBS31_CAL = 0b1001011_0011100_1110001_0110101_101  # the calibration-isolation bench (CTLE cal on)
SEED_PRBS31_LANE = 0b0110100_1011011_0001110_1100101_011  # a PRBS31 lane run, when one is made


def _lfsr(n, seed, order, tap):
    """n bits of s[m] = s[m-order] xor s[m-tap], the first `order` bits being the seed, MSB first."""
    mask = (1 << order) - 1
    if not 0 < seed <= mask:
        raise ValueError(f"seed {seed:#x} is not a non-zero {order}-bit number")
    out = []
    state = seed          # bit order-1 is the oldest bit still needed (s[m-order]), bit 0 the newest
    for m in range(n):
        if m < order:
            bit = (seed >> (order - 1 - m)) & 1
        else:
            bit = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
            state = ((state << 1) | bit) & mask
        out.append(bit)
    return out


def prbs7(n, seed=SEED_PRBS7_LANE):
    """n bits of PRBS7, x^7 + x^6 + 1."""
    return _lfsr(n, seed, 7, 6)


def prbs31(n, seed=SEED_PRBS31_CAL):
    """n bits of PRBS31, x^31 + x^28 + 1 (not inverted)."""
    return _lfsr(n, seed, 31, 28)


def bit_centre_ps(i, t_first_ps, ui_ps=UI_PS):
    """Centre of bit i at the source: bit 0's leading boundary is at t_first_ps."""
    return t_first_ps + (i + 0.5) * ui_ps


def steps(levels, t_first_ps, ui_ps=UI_PS, idle=0.0):
    """(t_ps, change) of a waveform that rests at `idle`, then holds levels[i] for bit i: one step on each
    boundary where the level changes. The last level is held."""
    out = []
    prev = idle
    for i, v in enumerate(levels):
        if v != prev:
            out.append((t_first_ps + i * ui_ps, v - prev))
            prev = v
    return out


def wave(levels, t_first_ps, t_ps, ui_ps=UI_PS, idle=0.0):
    """The source's waveform (V) at the times t_ps, as the B sources of source_lines give it."""
    t = np.asarray(t_ps, float)
    v = np.full(t.shape, float(idle))
    for tb, dv in steps(levels, t_first_ps, ui_ps, idle):
        v += dv * (0.5 + 0.5 * np.tanh((t - tb) / EDGE_TAU_PS))
    return v


def b_source(name, node, levels, t_first_ps, ui_ps=UI_PS, idle=0.0):
    """A B source line of time for the waveform of wave(): idle plus half of every change, plus half of each
    change times its tanh."""
    st = steps(levels, t_first_ps, ui_ps, idle)
    if not st:
        return f"{name} {node} 0 V = {idle:.6g}\n"
    if t_first_ps < 6 * EDGE_TAU_PS:
        raise ValueError("t_first_ps must leave room for the first edge (the source at time 0 is its idle level)")
    base = idle + 0.5 * sum(dv for _, dv in st)
    terms = [f"{dv:+.6g}*tanh((time-{tb:.4f}p)/{EDGE_TAU_PS:.4f}p)" for tb, dv in st]
    rows = [" ".join(terms[k:k + 4]) for k in range(0, len(terms), 4)]
    return f"{name} {node} 0 V = {base:.6g} + 0.5*(\n+ " + "\n+ ".join(rows) + ")\n"


def level_lines(levels, t_first_ps, ui_ps=UI_PS, nodes=NODES, name="bsrc"):
    """The two B sources of the driver for a sequence of levels (V a side, open circuit; srcn = -srcp)."""
    return (b_source(f"{name}p", nodes[0], levels, t_first_ps, ui_ps) +
            b_source(f"{name}n", nodes[1], [-v for v in levels], t_first_ps, ui_ps))


def source_lines(bits, t_first_ps, amp=AMP_OC_SIDE, ui_ps=UI_PS, nodes=NODES, name="bsrc"):
    """The two B sources of the driver for a bit pattern (1 -> srcp high)."""
    return (f"* bench driver sources: {len(bits)} bits from {t_first_ps:g} ps, UI {ui_ps:g} ps, tanh edges of "
            f"{EDGE_1090_PS:g} ps (10-90 %), {amp:g} V per side open circuit\n"
            + level_lines([amp if b else -amp for b in bits], t_first_ps, ui_ps, nodes, name))


def pulse_lines(t_first_ps, amp=AMP_OC_SIDE, ui_ps=UI_PS, nodes=NODES, name="bsrc"):
    """One bit from idle and back to idle: the pulse whose response is the channel's pulse response.

    Its amplitude is one symbol's (+-amp per side), so a PRBS at the pad is sum_k (2 b_k - 1) h(t - k UI).
    """
    return (f"* bench driver sources: one {ui_ps:g} ps bit from idle at {t_first_ps:g} ps, tanh edges of "
            f"{EDGE_1090_PS:g} ps (10-90 %), {amp:g} V per side open circuit\n"
            + level_lines([amp, 0.0], t_first_ps, ui_ps, nodes, name))


def idle_lines(nodes=NODES, name="vsrc"):
    """Both sides at rest: the driver's idle level, for calibration with a quiet partner."""
    return (f"* bench driver sources: idle, both sides at rest\n"
            f"{name}p {nodes[0]} 0 dc 0\n"
            f"{name}n {nodes[1]} 0 dc 0\n")


def check():
    """The generators' own properties. Prints a closing 'N passed, N failed' line; returns failures."""
    results = []
    s7 = prbs7(127 * 2 + 7)
    results.append(("prbs7 period 127", s7[:127] == s7[127:254] and
                    all(s7[:p] != s7[p:2 * p] for p in (1, 7, 63))))
    results.append(("prbs7 has 64 ones a period", sum(s7[:127]) == 64))
    runs = "".join(map(str, s7[:127] + s7[:6]))
    results.append(("prbs7 longest run of ones is 7", "1" * 7 in runs and "1" * 8 not in runs))
    results.append(("prbs7 starts with its seed", s7[:7] == [int(c) for c in f"{SEED_PRBS7_LANE:07b}"]))
    s31 = prbs31(4000)
    results.append(("prbs31 recurrence", all(s31[m] == s31[m - 31] ^ s31[m - 28] for m in range(31, 4000))))
    results.append(("prbs31 starts with its seed", s31[:31] == [int(c) for c in f"{SEED_PRBS31_CAL:031b}"]))
    results.append(("prbs31 near balance", abs(sum(s31) - 2000) < 100))
    results.append(("steps on the boundaries", steps([1, 1, -1], 100.0) == [(100.0, 1), (225.0, -2)]))
    w = wave([1, 1, -1], 100.0, [0.0, 100.0, 100.0 + EDGE_1090_PS / 2, 162.5, 225.0, 400.0])
    results.append(("tanh edges centred, 16 ps from 10 to 90 %",
                    np.allclose(w, [0.0, 0.5, 0.9, 1.0, 0.0, -1.0], atol=1e-6)))
    bad = 0
    for name, ok in results:
        print(f"{'ok  ' if ok else 'FAIL'} {name}", file=sys.stderr)
        bad += not ok
    print(f"{len(results) - bad} passed, {bad} failed")
    return bad


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("bits")
    b.add_argument("kind", choices=["prbs7", "prbs31"])
    b.add_argument("n", type=int)
    w = sub.add_parser("sources")
    w.add_argument("kind", choices=["prbs7", "prbs31"])
    w.add_argument("n", type=int)
    w.add_argument("--t-first", type=float, default=200.0, help="bit 0's leading boundary, ps")
    pu = sub.add_parser("pulse")
    pu.add_argument("--t-first", type=float, default=100.0)
    sub.add_parser("idle")
    sub.add_parser("check")
    a = ap.parse_args()
    gen = {"prbs7": prbs7, "prbs31": prbs31}
    if a.cmd == "bits":
        print("".join(map(str, gen[a.kind](a.n))))
    elif a.cmd == "sources":
        sys.stdout.write(source_lines(gen[a.kind](a.n), a.t_first))
    elif a.cmd == "pulse":
        sys.stdout.write(pulse_lines(a.t_first))
    elif a.cmd == "idle":
        sys.stdout.write(idle_lines())
    elif a.cmd == "check":
        return 1 if check() else 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
