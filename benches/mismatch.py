"""Bench 'mismatch': every slicer's offset before and after the logic's own trim, over 16 fixed seeds.

Mismatch is `delvtrand`, drawn from N(0, (12 mV / sqrt(nfin))^2) for every transistor of the CTLE, the bias
block, the four summers, the nine StrongARMs (eight data slicers and the error slicer), the threshold DACs
(the h1 code-buffer set with its eight networks, the error slicer's buffer set and network) and the nine
trimdacs. Each instance needs draws of its own, so the bench flattens: it writes one copy of a leaf block
for each instance and seed (`strongarm_oak_s2n`), each device line with its own `delvtrand`, and its decks
instance those copies where slice.sp, errslice.sp and rx.sp would instance the leaf. The copies are made
from the leaf blocks as the run folder's cells.spice holds them ($SIGNOFF_NETLIST under signoff). The
draws of an instance come from a generator seeded with the seed's number and the instance's name, in the
order of the device lines, so a copy's draws do not depend on what else a deck holds. The nominal copy
(no draw) runs beside the seeds as the reference of the threshold error and of the trim step.

The offsets are static, and so is everything in front of the StrongARMs in calibration, so the bench
splits the lane where the figures allow:
  1. front end, DC: pads to the summers' outputs with cal on (CTLE inputs tied to vcm, taps at code 0),
     one deck a copy, from the nominal copy's operating point as guesses. Gives each slicer's input
     in calibration (summer k's differential output, which both slicers of slice k and, for k = 0, the
     error slicer see), the summers' common mode, and the CTLE's output offset and common mode (L11).
  2. threshold DACs, DC: the h1 path as rx.sp has it (one code-buffer set, networks=8, eight networks and
     eight trimdacs) and the error slicer's thrdac and trimdac, one deck a copy and code set. Gives
     thp/thn of every slicer.
  3. StrongARM trip points, transient, one deck a copy: each StrongARM as benches/slicer_trip.sp has it,
     each slice's StrongARMs on one clock driver and buffer as in rx.sp (benches/driver.sp,
     spice/clkbuf.sp), its input behind the summer's output resistance at that summer's common mode, its
     threshold nodes at step 2's DC levels behind the DACs' output impedance, and a bisection on the
     input, one clock cycle a trial (slicer_trip.sp's, one integrator a slicer).
A slicer's offset referred to its input is its trip point less its input in calibration: it decides 1
when v_in - thr - offset > 0 (doc/training.md), and in calibration v_in is its summer's output.

The trim codes are the logic's: rtl/ as the model builds it (model/build's Verilated unaroll_logic, `make
model`), run from reset by benches/mismatch_logic.cpp on the model of the slicers in calibration: each
slicer decides 1 when noise - offset - trim x step > 0, with that seed's measured offsets, the corner's
trim step (the nominal slicer's trip points at trim +63 and -63, over 126), 1 mV rms of noise on every
decision and the codes reaching the decisions three word clocks late. The codes it ends calibration with
go back onto the transistors (step 2, then 3), and the trip there, less the slicer's input, is the
residual. A slicer left over 1.5 steps from balance there takes its own step (from its two trips), the
logic calibrates again and the codes that move are measured again (up to REFINE rounds). At the same
trims and at the corner's trained h1 code (both signs, the error slicer at the same code of its own DAC)
the threshold error is the trip less the input less the nominal slicer's threshold at that code (its trip
there less its trip at code 0).

Resolution: trip points by bisection, to 0.4 mV before trim (8 trials over +-102.4 mV) and 0.2 mV after
(4 trials over +-3.2 mV around the DC levels' prediction; a point that ends at its range's edge again over
+-25.6 mV, and one that ends there too fails the run); a 2 ps step moved trip points by up to 0.6 mV
against 1 ps (doc/notes/mismatch.md); DC levels to 1 uV.

Figures (mV unless named otherwise): offset_pretrim_mv and offset_trimmed_mv, the worst |offset| over
seeds and slicers; thr_err_trained_mv, the worst |threshold error| at the trained h1 code; the rms of each
over seeds and slicers (_sigma_mv); thr_gain_err_sigma_pct (threshold error less residual, over the
nominal threshold, rms); ctle_offset_sigma_mv, ctle_offset_max_mv, ctle_cm_min_v, ctle_cm_max_v and
ctle_cm_margin_mv (the worst seed's CTLE output common mode inside the summers' 0.45 to 0.55 V window);
summer_cm_min_v, summer_cm_max_v; trim_step_mv, sa_threshold_gain, trained_h1_code, thr_nominal_mv,
nominal_offset_mv; cal_fail (slicers that the logic flagged, all seeds), cal_words (the longest
calibration) and codes_refined (codes moved by the slicers' own steps). run_dir/mismatch_table.txt lists
every slicer of every seed.
"""
import math
import os
import re
import subprocess
import zlib

import numpy as np

import spicerun as sr
from meas_slicer import pwl_steps, pwl_through

SIGMA_1FIN = 12e-3           # V: a one-fin device's threshold sigma; a device of n fins has 12 mV / sqrt(n)

# the fixed seeds, one readable name each
SEEDS = [("alder", 1601), ("birch", 1602), ("cedar", 1603), ("elm", 1604), ("fir", 1605), ("hazel", 1606),
         ("holly", 1607), ("juniper", 1608), ("larch", 1609), ("maple", 1610), ("oak", 1611), ("pine", 1612),
         ("rowan", 1613), ("spruce", 1614), ("willow", 1615), ("yew", 1616)]
NOMINAL = "nominal"

# slicers in the logic's trim order: s0P s0N s1P s1N s2P s2N s3P s3N, error slicer (on slice 0's summer)
SLICERS = ["s0p", "s0n", "s1p", "s1n", "s2p", "s2n", "s3p", "s3n", "err"]

# the lane's trained h1 code at each corner: the lane's h1_code in the CI run of commit ae10627 (1, 4 and 2
# in the resized CTLE's own lanes, doc/notes/ctle.md; 8, 14 and 7 in the CI run of commit d5010be)
TRAINED_H1 = {"tt": 2, "ss_hot_rlo": 3, "ff_cold": 2}
TRAINED_H1_OTHER = 10        # corners where no lane code was recorded

# the summers' input window (signoff/unaroll.toml, ctle_cm_window)
CM_WINDOW = (0.45, 0.55)

# trip bisection: the StrongARM's threshold gain on thp - thn (1.45 to 1.6 over corners, doc/notes/slicer.md)
K_GUESS = 1.52
REFINE = 3                   # rounds of calibration on each slicer's own trim step
STEP_LEVER = 4               # codes from 0 at which a slicer's own step is taken (0.6 mV over 4 codes)
PRE = (102.4e-3, 8)          # before trim: range +-S and trials, 0.4 mV
POST = (3.2e-3, 4)           # after trim, around the DC levels' prediction: 0.2 mV
TMAX_PS = 2                  # the transient's largest step
PER = 250e-12
T0 = 100e-12
WIN = (140e-12, 220e-12)

# the model of the slicers in calibration: the specification's 1 mV rms of input noise on every decision,
# and the codes three word clocks ahead of the decisions that they set (the lane's latency, doc/training.md)
NOISE_MV = 1.0
LATENCY = 3

LOGIC_SRC = os.path.join(sr.ROOT, "benches/mismatch_logic.cpp")
MODEL_BUILD = os.path.join(sr.ROOT, "model/build")


# ---- leaf blocks and their drawn copies ----

def read_cells(run_dir):
    """The leaf blocks of the run folder's cells.spice: name -> its lines, .subckt to .ends."""
    with open(os.path.join(run_dir, "cells.spice")) as f:
        lines = f.read().splitlines()
    cells, cur = {}, None
    for line in lines:
        low = line.strip().lower()
        if low.startswith(".subckt"):
            cur = line.split()[1]
            cells[cur] = [line]
        elif cur is not None:
            cells[cur].append(line)
            if low.startswith(".ends"):
                cur = None
    return cells


NFIN = re.compile(r"\bnfin\s*=\s*(\{[^}]*\}|[^\s]+)", re.I)


def _nfin(expr, params):
    e = expr.strip("{}")
    for k, v in params.items():
        e = re.sub(rf"\b{k}\b", repr(float(v)), e)
    if not re.fullmatch(r"[0-9.eE+\-*/() ]+", e):
        raise sr.RunError(f"mismatch: cannot read nfin '{expr}'")
    return float(eval(e))  # noqa: S307 (digits and operators only, checked above)


def subckt_params(body):
    """A leaf block's default parameters: the key=value words of its .subckt line and its continuations."""
    words = []
    for line in body:
        s = line.split("$")[0].strip()
        if s.lower().startswith(".subckt") or (words and s.startswith("+")):
            words += s.lstrip("+").split()
        elif words:
            break
    return dict(w.split("=", 1) for w in words if "=" in w)


def instance_params(level, cell):
    """The key=value words of the one instance of cell in spice/<level>.sp (as that level instances it)."""
    found = []
    for line in sr.read_deck(f"spice/{level}.sp").splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower().startswith("x") and cell in [w.lower() for w in words if "=" not in w][-1:]:
            found.append(dict(w.split("=", 1) for w in words if "=" in w))
    if len(found) != 1:
        raise sr.RunError(f"mismatch: spice/{level}.sp has {len(found)} instances of {cell}, not one")
    return found[0]


class Copies:
    """Drawn copies of leaf blocks, written once each into the deck that uses them."""

    def __init__(self, cells):
        self.cells = cells
        self.text = []
        self.names = set()
        self.draws = {}          # copy name -> list of (device, nfin, delvtrand)

    def get(self, cell, seed, inst, params=None):
        """The subcircuit name for cell at instance inst of seed (None: the leaf itself, no draw)."""
        if seed is None:
            return cell
        name, number = seed
        new = f"{cell}_{name}_{inst}"
        if new in self.names:
            return new
        if cell not in self.cells:
            raise sr.RunError(f"mismatch: no leaf block '{cell}' in cells.spice")
        rng = np.random.default_rng([number, zlib.crc32(f"{cell}/{inst}".encode())])
        body = self.cells[cell]
        out, draws = [], []
        header = True
        for line in body:
            s = line.strip()
            low = s.lower()
            if low.startswith(".subckt"):
                out.append(re.sub(rf"^(\s*\.subckt\s+){re.escape(cell)}\b", rf"\g<1>{new}", line, flags=re.I))
                continue
            if header and s.startswith("+"):
                out.append(line)          # the port list's continuation
                continue
            header = False
            if low.startswith(".ends"):
                out.append(f".ends {new}")
                continue
            if s[:1] in ("N", "n"):
                m = NFIN.search(line)
                if not m:
                    raise sr.RunError(f"mismatch: {cell}: device without nfin: {s}")
                n = _nfin(m.group(1), {**subckt_params(body), **(params or {})})
                # delvtrand: 12 mV / sqrt(nfin) sigma
                dv = SIGMA_1FIN / math.sqrt(n) * rng.standard_normal()
                draws.append((s.split()[0], n, dv))
                # before an inline comment ('$ ...'), which the sign-off's netlist strips
                code, _, note = line.partition("$")
                out.append(f"{code.rstrip()} delvtrand={dv:.6e}" + (f"  ${note}" if note else ""))
                continue
            out.append(line)
        if not draws:
            raise sr.RunError(f"mismatch: {cell} has no device to draw")
        self.text.append("\n".join(out))
        self.names.add(new)
        self.draws[new] = draws
        return new

    def deck_text(self):
        return "\n".join(self.text) + "\n"


def copies_of():
    return [(NOMINAL, None)] + [(n, (n, s)) for n, s in SEEDS]


# ---- 1. front end at DC, cal on ----

def _nodesets(path, tags):
    """.nodeset lines for every copy from the nominal copy's operating point (ngspice's 'print all' of a
    deck that holds the nominal copy alone): each node named with '_nominal' under each copy's name."""
    vals = []
    with open(path) as f:
        for line in f:
            m = re.match(r"^(\S+) = (\S+)$", line.strip())
            if m and "#" not in m.group(1) and "_nominal" in m.group(1):
                vals.append((m.group(1), float(m.group(2))))
    if not vals:
        raise sr.RunError(f"mismatch: no node voltage in {path}")
    out = []
    for tag in tags:
        items = [f"v({k.replace('_nominal', '_' + tag)})={v:.6g}" for k, v in vals]
        out += [".nodeset " + " ".join(items[i:i + 8]) for i in range(0, len(items), 8)]
    return out


def front_end(corner, run_dir, cells):
    """Each copy's CTLE output offset and common mode, and each summer's output offset and common mode
    (V), at DC with cal on: {tag: {...}}."""
    def deck(copies, tail, reltol):
        cp = Copies(cells)
        body, lets = [], []
        for tag, seed in copies:
            c = tag
            ctle = cp.get("ctle", seed, "ctle")
            bias = cp.get("bias", seed, "bias")
            body += [f"* {tag}",
                     f"xterm_{c} padp_{c} padn_{c} vcm_{c} vdd 0 term",
                     f"xctle_{c} padp_{c} padn_{c} xp_{c} xn_{c} 0 0 0 vdd vcm_{c} ictle_{c} vdd 0 {ctle}",
                     f"xbias_{c} ictle_{c} isum0_{c} isum1_{c} isum2_{c} isum3_{c} vdd 0 {bias}"]
            lets += [f"let xo_{c} = v(xp_{c}) - v(xn_{c})", f"let xc_{c} = (v(xp_{c}) + v(xn_{c}))/2"]
            for k in range(4):
                summ = cp.get("summer", seed, f"sum{k}")
                # taps at code 0 (their cells off), the decisions on the tap pairs static
                body.append(f"xsum{k}_{c} xp_{c} xn_{c} sp{k}_{c} sn{k}_{c} vdd 0 vdd 0 "
                            + "0 " * 12 + f"isum{k}_{c} vdd 0 {summ}")
                lets += [f"let so{k}_{c} = v(sp{k}_{c}) - v(sn{k}_{c})",
                         f"let sc{k}_{c} = (v(sp{k}_{c}) + v(sn{k}_{c}))/2"]
        names = [ln.split()[1] for ln in lets]
        text = ["Unaroll mismatch: the front end at DC with cal on (pads, term, bias, CTLE, four summers)",
                "* The pads see only the termination (at DC the channel's far end is its coupling capacitors);",
                "* the CTLE at code 0 (its zero's capacitors carry no DC), the taps at code 0.",
                ".include header.spice", ".include cells.spice", ".include levels.spice",
                "* drawn copies of the leaf blocks (benches/mismatch.py)", cp.deck_text(),
                f".options reltol={reltol}",
                "Vdd vdd 0 {vdd}"] + body + tail(names, lets)
        return "\n".join(text) + "\n", names

    # The nominal copy alone, by gmin stepping; its operating point starts every copy's Newton iteration.
    # At the default tolerance: at 1e-4 and 1e-5 Newton did not converge from those guesses and every
    # homotopy failed, and the offsets that a transient op then gave at 1e-4 differ by under 1 uV (tt)
    nom, _ = deck([(NOMINAL, None)], lambda names, lets: [".control", "op", "print all > mm_front_guess.txt",
                                                           ".endc", ".end"], "1e-3")
    sr.run(nom, run_dir, name="mm_front_guess")
    # One deck a copy: a seed far from the nominal (a summer whose servo has run out of range) sends Newton
    # to gmin stepping, which in a deck of all 17 copies took 45 s instead of 11
    copies = copies_of()
    figs = {}
    for tag, seed in copies:
        guesses = _nodesets(os.path.join(run_dir, "mm_front_guess.txt"), [tag])
        text, names = deck([(tag, seed)], lambda names, lets: guesses + [".control", "op"] + lets
                           + [f"print {n}" for n in names] + [".endc", ".end"], "1e-3")
        got = sr.run(text, run_dir, name=f"mm_front_{tag}")
        miss = [n for n in names if n not in got]
        if miss:
            raise sr.RunError(f"mismatch front end: no figure {', '.join(miss[:5])}")
        figs.update(got)
    out = {}
    for tag, _ in copies:
        out[tag] = {"ctle_off": figs[f"xo_{tag}"], "ctle_cm": figs[f"xc_{tag}"],
                    "sum_off": [figs[f"so{k}_{tag}"] for k in range(4)],
                    "sum_cm": [figs[f"sc{k}_{tag}"] for k in range(4)]}
    return out


# ---- 2. threshold DACs at DC ----

def _bits(code, n):
    """Sign and magnitude bits of a signed code: (sign net, [msb..lsb nets])."""
    mag = abs(int(code))
    s = "vdd" if code < 0 else "0"
    return s, ["vdd" if (mag >> j) & 1 else "0" for j in reversed(range(n))]


def dac_levels(corner, run_dir, cells, points, name):
    """thp/thn (V) of the slicers at their codes. points: {key: (tag, seed, h1, thr, trims[9])} where
    key names one DAC configuration of one copy (every slicer's levels at those codes). One deck a key:
    the solve's cost grew faster than its size (20 keys in one deck took 4 times 20 decks of one)."""
    out = {}
    for key, pt in points.items():
        out.update(_dac_deck(corner, run_dir, cells, {key: pt}, f"{name}_{key}"))
    return out


def _dac_deck(corner, run_dir, cells, points, name):
    cp = Copies(cells)
    body, lets = [], []
    for key, (tag, seed, h1, thr, trims) in points.items():
        c = key
        _, hb = _bits(h1, 6)
        hbuf = cp.get("thrdac_buffers", seed, "h1buf", {"networks": 8})
        rails = " ".join(f"ho{j}_{c}" for j in range(7, -1, -1)) + " " + " ".join(
            f"hp{j}_{c}" for j in range(7, -1, -1))
        body += [f"* {key}", f"xh1_{c} 0 0 {' '.join(hb)} {rails} vdd 0 {hbuf} networks=8"]
        for i, sl in enumerate(SLICERS[:8]):
            net = cp.get("thrdac_network", seed, f"{sl}net")
            trd = cp.get("trimdac", seed, f"{sl}trim")
            s = "0" if sl.endswith("p") else "vdd"
            ts, tb = _bits(trims[i], 6)
            body += [f"xn{sl}_{c} {s} {rails} tp{sl}_{c} tn{sl}_{c} vdd 0 {net}",
                     f"xt{sl}_{c} {ts} {' '.join(tb)} 0 tp{sl}_{c} tn{sl}_{c} vdd 0 {trd}"]
        es, eb = _bits(thr, 8)
        ebuf = cp.get("thrdac_buffers", seed, "errbuf", {"networks": 1})
        enet = cp.get("thrdac_network", seed, "errnet")
        etr = cp.get("trimdac", seed, "errtrim")
        erails = " ".join(f"eo{j}_{c}" for j in range(7, -1, -1)) + " " + " ".join(
            f"ep{j}_{c}" for j in range(7, -1, -1))
        ts, tb = _bits(trims[8], 6)
        body += [f"xeb_{c} {' '.join(eb)} {erails} vdd 0 {ebuf} networks=1",
                 f"xen_{c} {es} {erails} tperr_{c} tnerr_{c} vdd 0 {enet}",
                 f"xet_{c} {ts} {' '.join(tb)} 0 tperr_{c} tnerr_{c} vdd 0 {etr}"]
        for sl in SLICERS:
            lets += [f"let dp_{sl}_{c} = v(tp{sl}_{c})", f"let dn_{sl}_{c} = v(tn{sl}_{c})"]
    names = [ln.split()[1] for ln in lets]
    deck = ["Unaroll mismatch: threshold DACs at DC, the h1 path as rx.sp has it and the E slicer as errslice.sp",
            ".include header.spice", ".include cells.spice", ".include levels.spice",
            "* drawn copies of the leaf blocks (benches/mismatch.py)", cp.deck_text(),
            "* a relative tolerance of 1e-5 and source stepping, as benches/slicer_dac.sp solves the DACs",
            ".options reltol=1e-5", "Vdd vdd 0 {vdd}"] + body + [
            ".control", "optran 0 0 1 0 0 0", "op"] + lets + [f"print {n}" for n in names] + [".endc", ".end"]
    figs = sr.run("\n".join(deck) + "\n", run_dir, name=name)
    miss = [n for n in names if n not in figs]
    if miss:
        raise sr.RunError(f"mismatch DACs: no figure {', '.join(miss[:5])}")
    return {key: {sl: (figs[f"dp_{sl}_{key}"], figs[f"dn_{sl}_{key}"]) for sl in SLICERS} for key in points}


# ---- 3. StrongARM trip points ----

# Each slice's StrongARMs share a clock buffer, as in rx.sp (phase 0's also the error slicer's). The rest
# of a phase's load, the mux-latch's clock pin (3.9 fF of charge at tt, doc/notes/digital.md) and two flop
# pins, as charge: benches/slicer_trip.sp's 7.6 fF less two StrongARMs' clock pins, 1.65 fF each (1.16 fC
# a rising edge at tt, build/dev/mm-clkpin)
CLOCK_REST = "4.3f"


def trips(corner, run_dir, cells, items, rng, nseg, name):
    """Trip points (V, at the slicer input) by bisection, one clock cycle a trial. items: list of
    (label, seed, inst, group, cm, [(thp, thn, guess) per segment]); items of one group share a clock
    buffer; rng = (S, N) for every segment. Returns {label: [trip per segment, None where the bisection
    ended at its range's edge]}."""
    s_rng, ntr = rng
    cp = Copies(cells)
    tstop = T0 + nseg * ntr * PER

    # shared: each segment's levels and start set in the last window of the one before (rst), and the
    # bisection's steps in the windows after trials 1..N-1 (stp: S/2^j, down if outp = 1)
    rst, stp, seg_w0 = [], [], []
    for g in range(nseg):
        e_first = T0 + g * ntr * PER
        if g:
            w0 = e_first - PER + WIN[0]
            seg_w0.append(w0)
            rst += [(w0, 0), (w0 + 2e-12, 1), (e_first - PER + WIN[1] - 2e-12, 1), (e_first - PER + WIN[1], 0)]
        for j in range(1, ntr):
            e = e_first + (j - 1) * PER
            a, b = e + WIN[0], e + WIN[1]
            amp = (s_rng / 2 ** j) / (b - a - 4e-12)
            stp += [(a, 0), (a + 4e-12, amp), (b - 4e-12, amp), (b, 0)]

    body = [f"Vrst rst 0 {pwl_through(rst)}", f"Vstp stp 0 {pwl_through(stp)}"]
    groups = []
    for it in items:
        if it[3] not in groups:
            groups.append(it[3])
    for j, grp in enumerate(groups):
        body += [f"* clock of {grp}", f"xcd_{j} g ckin_{j} vck 0 clkdrv", f"xcb_{j} ckin_{j} ck_{j} vdd 0 clkbuf",
                 f"Cw_ck_{j} ck_{j} 0 {{1f*cscale}}", f"Cl_ck_{j} ck_{j} 0 {CLOCK_REST}"]
    meas, ics = [], []
    err_sizes = instance_params("errslice", "strongarm")
    for i, (label, seed, inst, grp, cm, segs) in enumerate(items):
        # the error slicer's StrongARM with errslice.sp's own sizes (its SR latch's buffer inverters)
        own = {k: v for k, v in err_sizes.items() if k != "wire"} if inst == "err" else {}
        sa = cp.get("strongarm", seed, inst, own)
        inst_params = " ".join(["wire=1" if inst == "err" else "wire={pair_wire}"]
                               + [f"{k}={v}" for k, v in own.items()])
        ck = f"ck_{groups.index(grp)}"
        lev = [(0.0,) + tuple(segs[0])] + [(seg_w0[g - 1],) + tuple(segs[g]) for g in range(1, nseg)]
        body += [
            f"* {label}",
            f"Binp{i} srcp{i} 0 v = {cm:.9g} + v(acc{i})/2", f"Binn{i} srcn{i} 0 v = {cm:.9g} - v(acc{i})/2",
            f"Rsp{i} srcp{i} inp{i} {{1.2k*rscale}}", f"Rsn{i} srcn{i} inn{i} {{1.2k*rscale}}",
            f"Csp{i} inp{i} 0 2f", f"Csn{i} inn{i} 0 2f",
            f"Cwi{i} inp{i} 0 {{1.15f*cscale}}", f"Cwn{i} inn{i} 0 {{1.15f*cscale}}",
            f"Cacc{i} acc{i} 0 1p",
            f"Bacc{i} 0 acc{i} i = 1p*v(stp)*(v(outp{i}) > {{vdd/2}} ? -1 : 1) + 0.2*(v(vg{i})-v(acc{i}))*v(rst)",
            f"Vvtp{i} vtp{i} 0 {pwl_steps([(t, p) for t, p, n, g in lev])}",
            f"Vvtn{i} vtn{i} 0 {pwl_steps([(t, n) for t, p, n, g in lev])}",
            f"Vvg{i} vg{i} 0 {pwl_steps([(t, g) for t, p, n, g in lev])}",
            f"Bthp{i} vtp{i} thp{i} i = (v(vtp{i})-v(thp{i}))*(1/{{rth}} + 0.2*v(rst))",
            f"Bthn{i} vtn{i} thn{i} i = (v(vtn{i})-v(thn{i}))*(1/{{rth}} + 0.2*v(rst))",
            f"Cthp{i} thp{i} 0 {{cth}}", f"Cthn{i} thn{i} 0 {{cth}}",
            f"xsa{i} inp{i} inn{i} {ck} outp{i} outn{i} thp{i} thn{i} vdd 0 {sa} {inst_params}",
            f"Nlpn{i} dpb{i} outp{i} 0 0 nmos_slvt l=21n nfin=5 asej=4.455e-15 adej=4.455e-15 psej=3.3e-07"
            " pdej=3.3e-07",
            f"Nlpp{i} dpb{i} outp{i} vdd vdd pmos_slvt l=21n nfin=5 asej=4.455e-15 adej=4.455e-15 psej=3.3e-07"
            " pdej=3.3e-07",
            f"Cl_dpb{i} dpb{i} 0 {{0.5f+0.15f*cscale}}",
            f"Cw_outp{i} outp{i} 0 {{0.15f*cscale}}", f"Cw_outn{i} outn{i} 0 {{0.15f*cscale}}"]
        ics.append(f"v(acc{i})={segs[0][2]:.9g}")
        for g in range(nseg):
            e_last = T0 + (g * ntr + ntr - 1) * PER
            meas += [f".meas tran a{i}_{g} find v(acc{i}) at={e_last + 100e-12:.6g}",
                     f".meas tran o{i}_{g} find v(outp{i}) at={e_last + 130e-12:.6g}"]
    deck = ["Unaroll mismatch: StrongARM trip points by bisection, one clock cycle a trial",
            "* Each StrongARM as benches/slicer_trip.sp has it: its input behind the summer's output (1.2 kohm x",
            "* rscale and 2 fF a side, the slice's wire), its threshold nodes at the DACs' DC levels behind their",
            "* output impedance and 40 fF, its mux-latch's input inverter on outp; bisection on the input.",
            ".include header.spice", ".include cells.spice", ".include levels.spice",
            "* drawn copies of the leaf blocks (benches/mismatch.py)", cp.deck_text(),
            ".param rth={(9k*rscale+0.45k)*(76k*rscale+1.8k)/(85k*rscale+2.25k)} cth={40.15f*cscale}",
            "Vdd vdd 0 {vdd}", "Vck vck 0 {vdd}",
            "* the clock: an ideal 4 GHz waveform through each slice's clock driver and buffer",
            "Vg g 0 pulse(0 {vdd} 104p 10p 10p 115p 250p)"] + body + meas + [
            ".ic " + " ".join(ics),
            "* the latches' operating point: straight to gmin stepping (doc/notes/digital.md)",
            ".option noopiter",
            f"* {TMAX_PS:g} ps steps (doc/notes/mismatch.md: against 1 ps, trip points within 0.6 mV)",
            f".tran 1p {tstop:.6g} 0 {TMAX_PS:g}p", ".end"]
    figs = sr.run("\n".join(deck) + "\n", run_dir, name=name)
    vdd = corner.vdd
    out = {}
    for i, (label, seed, inst, grp, cm, segs) in enumerate(items):
        res = []
        for g in range(nseg):
            a, o = f"a{i}_{g}", f"o{i}_{g}"
            if a not in figs or o not in figs:
                raise sr.RunError(f"mismatch trips: no figure {a} or {o} ({name})")
            d = figs[o]
            if not (d < 0.2 * vdd or d > 0.8 * vdd):
                raise sr.RunError(f"mismatch trips: {label} segment {g}: last decision unresolved ({d:.3f} V)")
            x = figs[a] + (-1 if d > vdd / 2 else 1) * s_rng / 2 ** ntr
            edge = abs(x - segs[g][2]) > s_rng - 2 * s_rng / 2 ** ntr
            res.append(None if edge else x)
        out[label] = res
    return out


def trips_by_copy(corner, run_dir, cells, items, rng, nseg, name):
    """trips() in one deck for each copy (the part of each label before '/'): the transient's time points
    follow every StrongARM's decision, and in one deck for all copies their count grew with the number of
    StrongARMs (a deck of 152 took over three times the CPU a StrongARM of one of 9)."""
    out = {}
    tags = []
    for it in items:
        tag = it[0].split("/")[0]
        if tag not in tags:
            tags.append(tag)
    for tag in tags:
        part = [it for it in items if it[0].split("/")[0] == tag]
        out.update(trips(corner, run_dir, cells, part, rng, nseg, f"{name}_{tag}"))
    return out


def trips_sure(corner, run_dir, cells, items, rng, nseg, name, wide=(25.6e-3, 8)):
    """trips_by_copy(), then the points whose bisection ended at its range's edge again, each alone in one
    segment over the wide range around its guess; one that ends at an edge again fails the run."""
    res = trips_by_copy(corner, run_dir, cells, items, rng, nseg, name)
    again = []
    for label, seed, inst, grp, cm, segs in items:
        for g, x in enumerate(res[label]):
            if x is None:
                p, n, guess = segs[g]
                again.append((f"{label}#{g}", seed, inst, grp, cm, [(p, n, guess)]))
    if again:
        sr.eprint(f"{name}: {len(again)} points at their range's edge, again over +-{wide[0] * 1e3:g} mV")
        more = trips(corner, run_dir, cells, again, wide, 1, name + "_wide")
        for lab, v in more.items():
            if v[0] is None:
                raise sr.RunError(f"mismatch trips: {lab}: bisection ended at the edge of +-{wide[0] * 1e3:g} mV")
            label, g = lab.split("#")
            res[label][int(g)] = v[0]
    return res


# ---- the logic's calibration ----

def calibrate(run_dir, offsets_mv, steps_mv, name="mismatch_logic"):
    """Trim codes of every seed by the Verilated logic (benches/mismatch_logic.cpp on model/build's
    libraries). offsets_mv, steps_mv: {seed name: [9 values]}. Returns {name: (words, cal_fail bits,
    [9 codes])}."""
    libs = [os.path.join(MODEL_BUILD, "libunaroll_logic.a"), os.path.join(MODEL_BUILD, "libunaroll_lane.a")]
    for lib in libs:
        if not os.path.exists(lib):
            raise sr.RunError(f"{lib} is not built (make model)")
    exe = os.path.join(run_dir, "mismatch_logic")
    if not os.path.exists(exe):
        _build_logic(exe, libs)
    numbers = dict(SEEDS)
    lines = [f"{tag} {numbers[tag]} " + " ".join(f"{v:.4f}" for v in offs) + " "
             + " ".join(f"{v:.5f}" for v in steps_mv[tag]) for tag, offs in offsets_mv.items()]
    p = subprocess.run([exe, f"{NOISE_MV:g}", str(LATENCY)], input="\n".join(lines) + "\n",
                       cwd=run_dir, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    with open(os.path.join(run_dir, name + ".log"), "w") as f:
        f.write(f"mismatch_logic {NOISE_MV:g} {LATENCY}\n" + "\n".join(lines)
                + "\n* ---- codes ----\n" + p.stdout + "\n* ---- stderr ----\n" + p.stderr)
    if p.returncode != 0:
        raise sr.RunError(f"mismatch_logic: exit {p.returncode}: {p.stderr.strip()[:500]}")
    out = {}
    for line in p.stdout.splitlines():
        f = line.split()
        if len(f) != 12:
            raise sr.RunError(f"mismatch_logic: unreadable line '{line}'")
        out[f[0]] = (int(f[1]), int(f[2]), [int(x) for x in f[3:]])
    if set(out) != set(offsets_mv):
        raise sr.RunError("mismatch_logic: not every seed calibrated")
    return out


def _build_logic(exe, libs):
    p = subprocess.run(["g++", "-O1", "-std=c++17", "-I", os.path.join(sr.ROOT, "model/src"), "-o", exe,
                        LOGIC_SRC] + libs + ["-lpthread"], stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    if p.returncode != 0:
        raise sr.RunError(f"mismatch_logic: build failed: {p.stderr.strip()[:500]}")


def trained_h1(corner):
    return TRAINED_H1.get(corner.name, TRAINED_H1_OTHER)


def _slice(sl):
    return 0 if sl == "err" else int(sl[1])


def main(corner, run_dir):
    cells = read_cells(run_dir)
    seeds = [(n, (n, s)) for n, s in SEEDS]
    h = trained_h1(corner)

    # 1. front end
    fe = front_end(corner, run_dir, cells)
    sr.eprint("mismatch: front end done")

    # 2. DACs at code 0 for every copy; the nominal copy also at trim +-63 and at the trained h1 code
    pts = {tag: (tag, seed, 0, 0, [0] * 9) for tag, seed in copies_of()}
    pts["nomtp"] = (NOMINAL, None, 0, 0, [63] * 9)
    pts["nomtn"] = (NOMINAL, None, 0, 0, [-63] * 9)
    pts["nomh"] = (NOMINAL, None, h, h, [0] * 9)
    dac = dac_levels(corner, run_dir, cells, pts, "mm_dac_pre")

    def dv(key, sl):
        p, n = dac_all[key][sl]
        return p - n

    dac_all = dict(dac)

    # 3. trip points before trim; the nominal slicers also at trim +-63 and at the trained code
    items = []
    for tag, seed in seeds:
        for sl in SLICERS:
            p, n = dac[tag][sl]
            items.append((f"{tag}/{sl}", seed, sl, f"{tag}/{_slice(sl)}", fe[tag]["sum_cm"][_slice(sl)],
                          [(p, n, K_GUESS * (p - n))]))
    nominal = [("s0p", NOMINAL), ("s0p", "nomtp"), ("s0p", "nomtn"), ("s0p", "nomh"), ("s0n", NOMINAL),
               ("s0n", "nomh"), ("err", NOMINAL), ("err", "nomh")]
    for sl, key in nominal:
        p, n = dac[key][sl]
        # clocked as slice 0's phase: code 0's three, the trained code's three, the trim's two
        grp = {NOMINAL: "code0", "nomh": "trained", "nomtp": "trim", "nomtn": "trim"}[key]
        items.append((f"{NOMINAL}/{sl}@{key}", None, sl, f"{NOMINAL}/{grp}", fe[NOMINAL]["sum_cm"][0],
                      [(p, n, K_GUESS * (p - n))]))
    sr.eprint("mismatch: DACs before trim done")
    t1 = trips_sure(corner, run_dir, cells, items, PRE, 1, "mm_trip_pre")
    sr.eprint("mismatch: trip points before trim done")
    trip = {k: v[0] for k, v in t1.items()}

    def vin(tag, sl):
        return fe[tag]["sum_off"][_slice(sl)]

    # the corner's trim step and the StrongARM's threshold gain, from the nominal slicer
    def nom(sl, key=NOMINAL):
        return trip[f"{NOMINAL}/{sl}@{key}"]

    t_pos = nom("s0p", "nomtp") - nom("s0p")
    t_neg = nom("s0p") - nom("s0p", "nomtn")
    if not (t_pos > 0 and t_neg > 0):
        raise sr.RunError(f"mismatch: the trim does not raise the threshold (+63: {t_pos * 1e3:+.2f} mV, "
                          f"-63: {-t_neg * 1e3:+.2f} mV)")
    step = (t_pos + t_neg) / 126
    gain = (nom("s0p", "nomtp") - nom("s0p", "nomtn")) / (dv("nomtp", "s0p") - dv("nomtn", "s0p"))

    pre = {tag: [trip[f"{tag}/{sl}"] - vin(tag, sl) for sl in SLICERS] for tag, _ in seeds}

    # 4. the logic's calibration on those offsets, every slicer at the corner's trim step
    offs_mv = {tag: [v * 1e3 for v in pre[tag]] for tag, _ in seeds}
    steps_mv = {tag: [step * 1e3] * 9 for tag, _ in seeds}
    cal = calibrate(run_dir, offs_mv, steps_mv)
    sr.eprint("mismatch: calibration done")

    def post(which, gains, last, name):
        """5, 6: DACs at the found trims (h1 code 0, and the trained code), then the trip points there
        for the slicers in which ({tag: [slicer index]}), each around its prediction from the DC levels:
        from the trip before trim and the slicer's gain on thp - thn (gains), or from its last trips."""
        pts = {}
        for tag, seed in seeds:
            if which.get(tag):
                pts[f"{tag}_t"] = (tag, seed, 0, 0, cal[tag][2])
                pts[f"{tag}_h"] = (tag, seed, h, h, cal[tag][2])
        lev = dac_levels(corner, run_dir, cells, pts, f"mm_dac_{name}")
        items = []
        for tag, seed in seeds:
            for i in which.get(tag, []):
                sl = SLICERS[i]
                k = gains[tag][i]
                (pt, nt), (ph, nh) = lev[f"{tag}_t"][sl], lev[f"{tag}_h"][sl]
                guess_t = trip[f"{tag}/{sl}"] + k * ((pt - nt) - dv(tag, sl))
                guess_h = (guess_t + k * ((ph - nh) - (pt - nt)) if last is None else
                           last[f"{tag}/{sl}"][1] + k * ((ph - nh) - dv(f"{tag}_h", sl)))
                items.append((f"{tag}/{sl}", seed, sl, f"{tag}/{_slice(sl)}", fe[tag]["sum_cm"][_slice(sl)],
                              [(pt, nt, guess_t), (ph, nh, guess_h)]))
        if name == "post":
            # the nominal slicers again at code 0 and at the trained code, to the same resolution: the
            # reference of the threshold error
            for sl in ("s0p", "s0n", "err"):
                segs = [dac[NOMINAL][sl] + (nom(sl),), dac["nomh"][sl] + (nom(sl, "nomh"),)]
                items.append((f"{NOMINAL}/{sl}", None, sl, f"{NOMINAL}/0", fe[NOMINAL]["sum_cm"][0], segs))
        res = trips_sure(corner, run_dir, cells, items, POST, 2, f"mm_trip_{name}")
        dac_all.update(lev)
        return res

    gains = {tag: [gain] * 9 for tag, _ in seeds}
    t2 = post({tag: list(range(9)) for tag, _ in seeds}, gains, None, "post")
    sr.eprint("mismatch: trip points after trim done")

    # 7. A slicer whose residual is over 1.5 trim steps was not at its balance on the transistors: its
    # trim step differs from the corner's. The step moves with the StrongARM's threshold gain, and that
    # with its input common mode, which a summer's mismatch moves (a summer 58 mV above 5/7 vdd took 0.78
    # mV a code at tt against 0.99). Such a slicer takes its own step, from its trips at code 0 and at the
    # code found, the logic calibrates again, and the slicers whose codes move are measured again, for up
    # to REFINE rounds; the figures are always those of the codes last measured.
    refined = 0
    for rnd in range(1, REFINE + 1):
        for tag, _ in seeds:
            for i, sl in enumerate(SLICERS):
                c = cal[tag][2][i]
                r = t2[f"{tag}/{sl}"][0] - vin(tag, sl)
                if abs(r) > 1.5 * step and abs(c) >= STEP_LEVER:
                    dt = t2[f"{tag}/{sl}"][0] - trip[f"{tag}/{sl}"]
                    if dt / c <= 0:
                        raise sr.RunError(f"mismatch: {tag}/{sl}: trim code {c} moved the trip by {dt * 1e3:+.2f} mV")
                    steps_mv[tag][i] = dt / c * 1e3
                    gains[tag][i] = dt / (dv(f"{tag}_t", sl) - dv(tag, sl))
        old = {tag: list(cal[tag][2]) for tag, _ in seeds}
        cal = calibrate(run_dir, offs_mv, steps_mv, name=f"mismatch_logic_{rnd}")
        which = {tag: [i for i in range(9) if cal[tag][2][i] != old[tag][i]] for tag, _ in seeds}
        moved = sum(len(v) for v in which.values())
        sr.eprint(f"mismatch: round {rnd} on each slicer's own step: {moved} codes moved")
        if not moved:
            break
        refined += moved
        t2.update(post(which, gains, t2, f"refine{rnd}"))
    thr_nom = {sl: t2[f"{NOMINAL}/{sl}"][1] - t2[f"{NOMINAL}/{sl}"][0] for sl in ("s0p", "s0n", "err")}

    # figures
    res, terr, table = [], [], []
    for tag, _ in seeds:
        words, fail, codes = cal[tag]
        for i, sl in enumerate(SLICERS):
            r = t2[f"{tag}/{sl}"][0] - vin(tag, sl)
            e = t2[f"{tag}/{sl}"][1] - vin(tag, sl) - thr_nom["s0p" if sl.endswith("p") else
                                                               "s0n" if sl.endswith("n") else "err"]
            res.append(r)
            terr.append(e)
            table.append(f"{tag:8s} {sl:4s} {pre[tag][i] * 1e3:8.2f} {codes[i]:4d} {(fail >> i) & 1:2d} "
                         f"{r * 1e3:7.2f} {e * 1e3:7.2f}")
    with open(os.path.join(run_dir, "mismatch_table.txt"), "w") as f:
        f.write(f"# corner {corner.name}: offsets at the slicer input (mV), trim codes, cal_fail, residual after"
                f" trim (mV), threshold error at h1 code {h} after trim (mV)\n"
                "# seed   slicer  pretrim code fail residual thr_err\n" + "\n".join(table) + "\n")
    allpre = np.array([v for tag, _ in seeds for v in pre[tag]]) * 1e3
    res = np.array(res) * 1e3
    terr = np.array(terr) * 1e3
    ctle_off = np.array([fe[t]["ctle_off"] for t, _ in seeds]) * 1e3
    ctle_cm = np.array([fe[t]["ctle_cm"] for t, _ in seeds])
    sum_cm = np.array([fe[t]["sum_cm"] for t, _ in seeds])
    # DAC gain error at the trained code: the threshold error less the residual, over the nominal threshold
    gain_err = [(terr[9 * j + i] - res[9 * j + i]) / abs(thr_nom["s0p" if sl.endswith("p") else "s0n" if
                sl.endswith("n") else "err"] * 1e3) * 100 for j in range(len(seeds)) for i, sl in enumerate(SLICERS)]
    figs = {
        "offset_pretrim_mv": float(np.max(np.abs(allpre))),
        "offset_pretrim_sigma_mv": float(np.sqrt(np.mean(allpre ** 2))),
        "offset_trimmed_mv": float(np.max(np.abs(res))),
        "offset_trimmed_sigma_mv": float(np.sqrt(np.mean(res ** 2))),
        "thr_err_trained_mv": float(np.max(np.abs(terr))),
        "thr_err_trained_sigma_mv": float(np.sqrt(np.mean(terr ** 2))),
        "thr_gain_err_sigma_pct": float(np.sqrt(np.mean(np.array(gain_err) ** 2))),
        "trained_h1_code": h,
        "thr_nominal_mv": thr_nom["s0p"] * 1e3,
        "trim_step_mv": step * 1e3,
        "sa_threshold_gain": gain,
        "cal_fail": int(sum(bin(cal[t][1]).count("1") for t, _ in seeds)),
        "cal_words": max(cal[t][0] for t, _ in seeds),
        "codes_refined": refined,
        "ctle_offset_sigma_mv": float(np.sqrt(np.mean(ctle_off ** 2))),
        "ctle_offset_max_mv": float(np.max(np.abs(ctle_off))),
        "ctle_cm_min_v": float(ctle_cm.min()),
        "ctle_cm_max_v": float(ctle_cm.max()),
        "ctle_cm_margin_mv": float(min(ctle_cm.min() - CM_WINDOW[0], CM_WINDOW[1] - ctle_cm.max()) * 1e3),
        "summer_cm_min_v": float(sum_cm.min()),
        "summer_cm_max_v": float(sum_cm.max()),
        "nominal_offset_mv": (t2[f"{NOMINAL}/s0p"][0] - vin(NOMINAL, "s0p")) * 1e3,
    }
    for k, v in figs.items():
        print(f"{k} = {v:.6g}", flush=True)
    return figs
