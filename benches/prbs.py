#!/usr/bin/env python3
"""Test patterns and the bench driver's sources for Unaroll.

Patterns, as sequences of bits s[0], s[1], ... in the order they are sent:
    PRBS7    x^7 + x^6 + 1     s[n] = s[n-7] xor s[n-6]     period 127
    PRBS31   x^31 + x^28 + 1   s[n] = s[n-31] xor s[n-28]   period 2^31 - 1 (not inverted)
A seed is the first bits sent, MSB first: seed bit k-1 is s[0] (k = 7 or 31). Any checker that predicts a
bit from the received ones by the same recurrence locks to either pattern from any seed.

The driver (benches/driver.sp) is a source of 50 ohm per side behind 100 nF. Its open-circuit voltage per
side is written here as PWL lines for the sources that feed srcp and srcn:
    into 50 ohm per side the source delivers half of its open-circuit voltage, so for 0.8 Vppd at the load
    (+-0.4 V differential, +-0.2 V per side) each side swings +-0.4 V open circuit (+-0.8 V differential
    open circuit): AMP_OC_SIDE = VPPD_LOAD / 2.
    srcn is always the negative of srcp: the sources carry no common mode (the coupling capacitors take
    whatever common mode the receiver sets).
Edges: linear ramps of EDGE_PS from 0 to 100 % (16 ps from 10 to 90 %), centred on the bit boundaries, so
every bit is exactly one UI wide at its 50 % points; a bit's centre is half a UI after its leading boundary.
Before the first bit the sources rest at the idle level, 0 V on both sides (no differential, no common
mode), so the operating point leaves no charge on the coupling capacitors that the data would not have;
the first edge goes from idle to the first bit's level in the same EDGE_PS.

Use from a bench script:
    import prbs
    bits = prbs.prbs7(560)                                # fixed seed SEED_PRBS7_LANE
    text = prbs.source_lines(bits, t_first_ps=200.0)     # two PWL V lines, srcp and srcn
    t_c0 = prbs.bit_centre_ps(0, 200.0)                  # launch time of bit 0 (its centre at the source)
or from the shell:
    python3 benches/prbs.py bits prbs7 16
    python3 benches/prbs.py pwl prbs7 560 --t-first 200
    python3 benches/prbs.py pulse --t-first 100
    python3 benches/prbs.py idle
    python3 benches/prbs.py check
"""
import argparse
import sys

UI_PS = 62.5            # 16 Gb/s
EDGE_PS = 20.0          # 0-100 % edge (10-90 %: 16 ps)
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


def pwl_points(levels, t_first_ps, ui_ps=UI_PS, edge_ps=EDGE_PS, idle=0.0):
    """(t_ps, volts) corners of a waveform that rests at `idle`, then holds levels[i] for bit i.

    Each change is a ramp of edge_ps centred on the boundary between two bits. The last level is held.
    """
    if t_first_ps < edge_ps / 2:
        raise ValueError("t_first_ps must leave room for the first half edge")
    if not 0 < edge_ps < ui_ps:
        raise ValueError("the edge must be shorter than a UI")
    pts = [(0.0, idle)]
    prev = idle
    for i, v in enumerate(levels):
        if v != prev:
            tb = t_first_ps + i * ui_ps
            pts.append((tb - edge_ps / 2, prev))
            pts.append((tb + edge_ps / 2, v))
            prev = v
    return pts


def _pwl_text(pts):
    body = " ".join(f"{t:.4g}p {v:.6g}" for t, v in pts)
    # ngspice takes long lines, but keep them readable: about 8 corners a continuation line
    words = body.split(" ")
    rows = [" ".join(words[k:k + 16]) for k in range(0, len(words), 16)]
    return "PWL(" + "\n+ ".join(rows) + ")"


def source_lines(bits, t_first_ps, amp=AMP_OC_SIDE, ui_ps=UI_PS, edge_ps=EDGE_PS, nodes=NODES, name="vsrc"):
    """The two PWL voltage sources of the driver for a bit pattern (1 -> srcp high)."""
    lv = [amp if b else -amp for b in bits]
    p = pwl_points(lv, t_first_ps, ui_ps, edge_ps)
    n = [(t, 0.0 - v) for t, v in p]
    return (f"* bench driver sources: {len(bits)} bits from {t_first_ps:g} ps, UI {ui_ps:g} ps, "
            f"{edge_ps:g} ps edges (0-100 %), {amp:g} V per side open circuit\n"
            f"{name}p {nodes[0]} 0 {_pwl_text(p)}\n"
            f"{name}n {nodes[1]} 0 {_pwl_text(n)}\n")


def pulse_lines(t_first_ps, amp=AMP_OC_SIDE, ui_ps=UI_PS, edge_ps=EDGE_PS, nodes=NODES, name="vsrc"):
    """One bit from idle and back to idle: the pulse whose response is the channel's pulse response.

    Its amplitude is one symbol's (+-amp per side), so a PRBS at the pad is sum_k (2 b_k - 1) h(t - k UI).
    """
    p = pwl_points([amp, 0.0], t_first_ps, ui_ps, edge_ps)
    n = [(t, 0.0 - v) for t, v in p]
    return (f"* bench driver sources: one {ui_ps:g} ps bit from idle at {t_first_ps:g} ps, {edge_ps:g} ps edges "
            f"(0-100 %), {amp:g} V per side open circuit\n"
            f"{name}p {nodes[0]} 0 {_pwl_text(p)}\n"
            f"{name}n {nodes[1]} 0 {_pwl_text(n)}\n")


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
    p = pwl_points([1, 1, -1], 100.0)
    results.append(("pwl edges centred", p == [(0.0, 0.0), (90.0, 0.0), (110.0, 1), (215.0, 1), (235.0, -1)]))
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
    w = sub.add_parser("pwl")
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
    elif a.cmd == "pwl":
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
