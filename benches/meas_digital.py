"""Measurements of the digital blocks of Unaroll: mux-latch, clock buffer, demux and its capture timing.

    measure(corner, run_dir) -> dict        the blocks bench's figures at this corner (the clock buffer)
    mux(corner, run_dir)                    benches/mux.sp: sel -> d, clk -> d, data -> d, hold, force
    clkbuf(corner, run_dir)                 benches/clkbuf.sp: edge and delay of phase 0 at its loads
    clkbuf_delay(corner, run_dir) -> ps     bench phase to buffered clock, rising (the lane places its phases)
    flop_times(corner, run_dir) -> dict     benches/flop.sp: setup and hold of the demux's four capture
                                            ways, by bisection; 'setup' and 'hold' are the worst
    captures(netlist_text) -> list          the clock edge each demux input is captured on, read from the
                                            demux netlist (so a wrong edge in the netlist shows)
    capture(corner, run_dir, flop=None)     benches/capture.sp (design review R2): capture slack of every
                                            d_k and e, the byte check and the demux's supply current
    demux_check(corner, run_dir)            benches/demux.sp: the demux alone, a functional run

Every figure comes from a simulation run here; a run that fails, a waveform that is missing or short, a
bisection whose bracket does not straddle, or a byte check that cannot align raises spicerun.RunError:
nothing is ever reported as a pass or a zero that was not measured.

Definitions
  Capture slack of one capture (data net D captured on edges of clock C): for every edge of C in the
  checked window, setup = edge - (last crossing of D before the edge) - t_setup, hold = (first crossing
  of D after the edge) - edge - t_hold; crossings at vdd/2. The slack is the least over the edges and
  both; capture_slack_ps the least over every capture. t_setup and t_hold are the flop's own, for the
  way that capture is made (flop_times, at this corner).
  Setup (hold) time of a way: the least time from the data's move to the clock edge (from the edge to
  the data's move back) for which q reaches the right side of vdd/2 within 1.1 times its clock-to-q at
  60 ps setup / 50 ps hold, and holds it 100 ps after the edge; both data senses, the worse is reported.
"""
import os
import re

import numpy as np

import rxdeck
import spicerun as sr

UI = 62.5          # ps
T0_CAPTURE = 250.0  # ps: the first ck0 edge of benches/capture.sp
NB_CAPTURE = 32     # bits in benches/capture.sp


# ------------------------------------------------------------------------------------------ helpers
def read_wrdata(path):
    """ngspice wrdata with wr_singlescale and wr_vecnames: names, then rows. Returns (t_ps, {name: v})."""
    if not os.path.exists(path):
        raise sr.RunError(f"{path}: missing (the run wrote no waveform)")
    with open(path) as f:
        names = f.readline().split()
        data = np.loadtxt(f, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(names):
        raise sr.RunError(f"{path}: {data.shape} does not match its {len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise sr.RunError(f"{path}: not a number in the waveform")
    cols = {}
    for i, n in enumerate(names[1:], start=1):
        m = re.fullmatch(r"v\((.*)\)", n)
        cols[m.group(1) if m else n] = data[:, i]
    return data[:, 0] * 1e12, cols


def crossings(t, v, level, sense=None):
    """Times (ps) where v crosses level, linearly interpolated; sense 'rise', 'fall' or None (both)."""
    a, b = v[:-1] - level, v[1:] - level
    up = (a < 0) & (b >= 0)
    dn = (a >= 0) & (b < 0)
    sel = up if sense == "rise" else dn if sense == "fall" else (up | dn)
    i = np.nonzero(sel)[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def run_deck(deck, corner, run_dir, expect, params=None, edit=None):
    """Run benches/<deck> in run_dir; params replaces values on its .param lines (name -> text); edit, a
    function of the deck's text, makes other changes."""
    text = sr.read_deck(os.path.join("benches", deck))
    for k, v in (params or {}).items():
        text, n = re.subn(rf"(?m)^(\.param .*\b{k}=)\S+", rf"\g<1>{v}", text)
        if n != 1:
            raise sr.RunError(f"benches/{deck}: parameter {k} not found once on a .param line")
    if edit:
        text = edit(text)
    return sr.run(text, run_dir, name=deck.replace(".sp", ""), expect=expect)


def deck_bits(deck, key):
    """A bit string written in a bench's comment line '* key: 0101...'."""
    m = re.search(rf"(?m)^\* {key}[^:]*: ([01]+)\s*$", sr.read_deck(os.path.join("benches", deck)))
    if not m:
        raise sr.RunError(f"benches/{deck}: no '* {key}: ...' line")
    return [int(c) for c in m.group(1)]


# ------------------------------------------------------------------------------------------ mux
MUX_FIGS = ["mux_sel_d_ps", "mux_sel_db_ps", "mux_clk_d_ps", "mux_clk_db_ps", "mux_data_d_ps",
            "mux_data_db_ps", "mux_hold_dev_v", "mux_func_ok"]


def mux(corner, run_dir):
    figs = run_deck("mux.sp", corner, run_dir, MUX_FIGS)
    return {k: figs[k] for k in MUX_FIGS}


# ------------------------------------------------------------------------------------------ clock buffer
CLKBUF_FIGS = ["clkbuf_edge_ps", "clkbuf_rise_ps", "clkbuf_fall_ps", "clkbuf_delay_ps",
               "clkbuf_fall_delay_ps", "clkbuf_src_delay_ps", "clkbuf_ma"]


def clkbuf(corner, run_dir):
    figs = run_deck("clkbuf.sp", corner, run_dir, CLKBUF_FIGS)
    return {k: figs[k] for k in CLKBUF_FIGS}


def clkbuf_delay(corner, run_dir):
    """Rising-edge delay (ps) from a bench phase's timing reference (its ideal waveform's 50 %,
    benches/rxdeck.py) to the buffered clock at phase 0's loads: the clock driver and the buffer. The
    lane places its phases by it."""
    return clkbuf(corner, run_dir)["clkbuf_src_delay_ps"]


# ------------------------------------------------------------------------------------------ flops
FLOP_TESTS = ["sbr", "sbf", "scr", "scf", "sdr", "sdf",
              "hbr", "hbf", "hcr", "hcf", "hdr", "hdf"]
FLOP_WAYS = "bcd"
FLOP_BRACKET = {"s": (60.0, -30.0), "h": (50.0, -40.0)}   # (wide end: must pass, narrow end: must fail)
FLOP_HALVINGS = 7


# Every run of flop.sp starts from one operating point (the data move later): the first run writes it,
# and the others start from it as .nodeset guesses by Newton, where gmin stepping took 0.6 of 4 s a run
FLOP_OP = "flop_op.raw"
FLOP_NOOPITER = ".option noopiter"


def _flop_edit(run_dir, first):
    """flop.sp's text for the first run (its operating point also written) or a later one (from it)."""
    def edit(text):
        if text.count("\n" + FLOP_NOOPITER + "\n") != 1 or text.count("\n.control\n") != 1:
            raise sr.RunError(f"benches/flop.sp: not one '{FLOP_NOOPITER}' and one .control line")
        if first:
            return text.replace("\n.control\n", f"\n.control\nop\nset filetype=ascii\nwrite {FLOP_OP} all\n")
        try:
            guesses = rxdeck.nodesets_from_op(os.path.join(run_dir, FLOP_OP))
        except (OSError, ValueError) as e:
            raise sr.RunError(f"benches/flop.sp: {e}")
        return text.replace("\n" + FLOP_NOOPITER + "\n", "\n").replace("\n.control\n", "\n" + guesses + ".control\n")
    return edit


def _flop_run(corner, run_dir, times, first=False):
    params = {"t" + name: f"{times[name]:.4f}p" for name in FLOP_TESTS}
    if first and os.path.exists(os.path.join(run_dir, FLOP_OP)):
        os.remove(os.path.join(run_dir, FLOP_OP))
    run_deck("flop.sp", corner, run_dir, ["flop_run_done"], params, _flop_edit(run_dir, first))
    return read_wrdata(os.path.join(run_dir, "flop.txt"))


def _flop_edges(t, c, vdd):
    """Reference edge of each test at te (the deck's second edge): ck, clkb rising; clkf falling."""
    ref = {}
    for name in FLOP_TESTS:
        way = name[1]
        if way == "b":
            e = crossings(t, c["ck"], vdd / 2, "rise")
        elif way == "c":
            e = crossings(t, c["clkb"], vdd / 2, "rise")
        else:
            e = crossings(t, c["clkf"], vdd / 2, "fall")
        if len(e) < 2:
            raise sr.RunError("benches/flop.sp: fewer than two clock edges in flop.txt")
        ref[name] = e[1]
    return ref


def flop_times(corner, run_dir):
    """Setup and hold (ps) of each capture way by bisection; 'setup'/'hold' are the worst of the ways.
    The bisection moves the data's ideal waveforms against te, the ideal clocks' edge; each time is then
    referred to the data's and the clock's 50 % points at the flop (their drivers' delays measured in
    the first run)."""
    vdd = corner.vdd
    te = _deck_param("flop.sp", "te")
    hi = {n: FLOP_BRACKET[n[0]][0] for n in FLOP_TESTS}
    lo = {n: FLOP_BRACKET[n[0]][1] for n in FLOP_TESTS}
    want = {n: (1 if n[2] == "r" else 0) for n in FLOP_TESTS}

    # nominal run at the wide ends: each flop's clock-to-q and the data drivers' delays
    t, c = _flop_run(corner, run_dir, hi, first=True)
    ref = _flop_edges(t, c, vdd)
    cq, dd = {}, {}
    for n in FLOP_TESTS:
        x = crossings(t, c["q" + n], vdd / 2, "rise" if want[n] else "fall")
        x = x[(x > ref[n]) & (x < ref[n] + 100.0)]
        if len(x) != 1:
            raise sr.RunError(f"benches/flop.sp: flop {n} did not switch once after its edge at the "
                              f"bracket's wide end")
        cq[n] = x[0] - ref[n]
        # the data's move under test: at te - t (setup) or its move back at te + t (hold)
        at = te - hi[n] if n[0] == "s" else te + hi[n]
        x = crossings(t, c["d" + n], vdd / 2)
        if len(x) == 0 or np.min(abs(x - at)) > 40.0:
            raise sr.RunError(f"benches/flop.sp: data {n} does not move near {at:.1f} ps")
        dd[n] = x[np.argmin(abs(x - at))] - at

    def passes(t, c, ref):
        out = {}
        for n in FLOP_TESTS:
            q = c["q" + n]
            va = np.interp(ref[n] + 1.1 * cq[n], t, q)
            vb = np.interp(ref[n] + 100.0, t, q)
            out[n] = (va > vdd / 2 and vb > vdd / 2) if want[n] else (va < vdd / 2 and vb < vdd / 2)
        return out

    # The bracket must straddle: a test that failed at some point of the bisection has a failing end
    # inside the bracket; one that passed at every point is run at the narrow end after the halvings
    # (the result does not depend on the order of the runs, which share their operating point)
    failed = set()
    for _ in range(FLOP_HALVINGS):
        mid = {n: 0.5 * (lo[n] + hi[n]) for n in FLOP_TESTS}
        t, c = _flop_run(corner, run_dir, mid)
        p = passes(t, c, _flop_edges(t, c, vdd))
        for n in FLOP_TESTS:
            if p[n]:
                hi[n] = mid[n]
            else:
                lo[n] = mid[n]
                failed.add(n)
    if len(failed) < len(FLOP_TESTS):
        narrow = {n: FLOP_BRACKET[n[0]][1] for n in FLOP_TESTS}
        t, c = _flop_run(corner, run_dir, narrow)
        bad = [n for n, p in passes(t, c, _flop_edges(t, c, vdd)).items() if p and n not in failed]
        if bad:
            raise sr.RunError(f"benches/flop.sp: {', '.join(bad)} pass at the bracket's narrow end")
    # data's 50 % to the clock's (setup), the clock's to the data's move back (hold)
    tm = {n: (hi[n] + (ref[n] - te) - dd[n]) if n[0] == "s" else (hi[n] - (ref[n] - te) + dd[n])
          for n in FLOP_TESTS}
    out = {"setup": max(tm[n] for n in FLOP_TESTS if n[0] == "s"),
           "hold": max(tm[n] for n in FLOP_TESTS if n[0] == "h")}
    for way in FLOP_WAYS:
        out[f"setup_{way}"] = max(tm["s" + way + "r"], tm["s" + way + "f"])
        out[f"hold_{way}"] = max(tm["h" + way + "r"], tm["h" + way + "f"])
        out[f"cq_{way}"] = max(cq["s" + way + "r"], cq["s" + way + "f"])
    return out


def _deck_param(deck, name):
    """A time parameter (ps) of a bench's .param line, e.g. te=180p."""
    m = re.search(rf"(?m)^\.param .*\b{name}=([\d.]+)p\b", sr.read_deck(os.path.join("benches", deck)))
    if not m:
        raise sr.RunError(f"benches/{deck}: no .param {name}=...p")
    return float(m.group(1))


# ------------------------------------------------------------------------------------------ captures
def _subckt(text, name):
    m = re.search(rf"(?ims)^\.subckt\s+{name}\b(.*?)^\.ends", text)
    if not m:
        raise sr.RunError(f"no subcircuit {name} in the netlist")
    lines = []
    for raw in m.group(1).splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports = lines[0].split()
    return ports, lines[1:]


def captures(netlist_text):
    """The demux's captures of its inputs, from its netlist: a list of dicts
    {inst, data, clock, edge, way}: data is a demux input (d0..d3, e), clock a demux port (ck0..ck270,
    clkb) and edge 'rise' or 'fall' of it; way the flop_times way (b: flop on a phase, c: flop on clkb's
    rising edge, d: flop on clkbb, i.e. on clkb's falling edge). Every capture is a dmx_ff (d ck ckb q);
    a flop on clkb's falling edge is one whose ck is the output of an inverter (an nmos and a pmos with
    one gate and one drain) on clkb, or whose complement pin ckb is clkb (as in the behavioural twin)."""
    ports, body = _subckt(netlist_text, "demux")
    inputs = {"d0", "d1", "d2", "d3", "e"}
    phases = {"ck0", "ck90", "ck180", "ck270"}
    flops = []
    dev = {}            # (drain, gate) -> set of device kinds, for the demux's own inverters
    for line in body:
        tok = [w for w in line.split() if "=" not in w]      # instance parameters dropped
        name = tok[0].lower()
        if name.startswith("n"):
            kind = "n" if tok[5].lower().startswith("nmos") else "p"
            dev.setdefault((tok[1], tok[2]), set()).add(kind)
            continue
        if not name.startswith("x"):
            continue
        cell = tok[-1].lower()
        pins = tok[1:-1]
        if cell == "dmx_ff":
            flops.append((tok[0], pins[0], pins[1], pins[2]))
        elif cell == "dmx_lat":
            if pins[0] in inputs:
                raise sr.RunError(f"demux: {tok[0]} latches input {pins[0]} directly: no capture way for it")
        else:
            raise sr.RunError(f"demux: instance {tok[0]} of an unknown cell {cell}")
    comp = {drain: gate for (drain, gate), kinds in dev.items() if kinds == {"n", "p"}}
    out = []
    for inst, data, ck, ckb in flops:
        if data not in inputs:
            continue
        if ck in phases:
            clock, edge, way = ck, "rise", "b"
        elif ck == "clkb":
            clock, edge, way = "clkb", "rise", "c"
        elif comp.get(ck) == "clkb" or ckb == "clkb":
            clock, edge, way = "clkb", "fall", "d"
        else:
            raise sr.RunError(f"demux: {inst} captures {data} on {ck}, which is neither a phase nor clkb")
        out.append({"inst": inst, "data": data, "clock": clock, "edge": edge, "way": way})
    seen = {c["data"] for c in out}
    if seen != inputs:
        raise sr.RunError(f"demux: no capture found for {', '.join(sorted(inputs - seen))}")
    return out


def capture_slack(t, cols, caps, flop, vdd, t_from, t_to):
    """Least setup and hold slack (ps) of each capture over its clock edges in [t_from, t_to]."""
    res = {}
    for c in caps:
        edges = crossings(t, cols[c["clock"]], vdd / 2, c["edge"])
        edges = edges[(edges >= t_from) & (edges <= t_to)]
        if len(edges) == 0:
            raise sr.RunError(f"capture {c['inst']}: no {c['clock']} edge in the window")
        x = crossings(t, cols[c["data"]], vdd / 2)
        su = ho = np.inf
        for e in edges:
            before = x[x < e]
            after = x[x > e]
            if len(before):
                su = min(su, e - before[-1] - flop["setup_" + c["way"]])
            if len(after):
                ho = min(ho, after[0] - e - flop["hold_" + c["way"]])
        res[c["inst"]] = (su, ho)
    return res


# ------------------------------------------------------------------------------------------ byte check
def byte_check(t, cols, bits, ebits, vdd, first_byte=1):
    """Read q0..q7, eq0, eq1 at clkb's falling edges; find the alignment (a whole number of nibbles)
    under which every byte from first_byte on (whose bits were all sent) matches, and the error bits
    (eq0 of b0's sample, eq1 of b4's), and that clkw toggles on each of those edges. Returns (ok,
    bytes_checked, offset): ok = 1 when every byte matches and clkw toggles; raises when undecided."""
    falls = crossings(t, cols["clkb"], vdd / 2, "fall")
    got = []
    for tf in falls:
        i = np.searchsorted(t, tf)
        q = [int(cols[f"q{j}"][i] > vdd / 2) for j in range(8)]
        eq = [int(cols[f"eq{j}"][i] > vdd / 2) for j in range(2)]
        got.append((q, eq))
    best = None
    for off in range(-16, 17, 4):           # bit index of b0 of the first byte read
        good = n = 0
        for b, (q, eq) in enumerate(got[first_byte:], start=first_byte):
            s = off + 8 * b
            if s < 0 or s + 8 > len(bits):
                continue
            n += 1
            good += (q == bits[s:s + 8]) and (eq == [ebits[s // 4], ebits[s // 4 + 1]])
        if n >= 2 and (best is None or good > best[0]):
            best = (good, n, off)
    if best is None:
        raise sr.RunError("demux byte check: fewer than two complete bytes to judge")
    good, n, off = best
    return int(good == n and clkw_toggles(t, cols, falls[first_byte:], vdd)), n, off


def clkw_toggles(t, cols, falls, vdd):
    """The word clock clkw = clkb / 2 toggles on clkb's falling edges: its level 200 ps after each of
    these edges (one flop delay after its toggle, before clkb rises again) alternates from edge to edge."""
    if "clkw" not in cols:
        raise sr.RunError("demux check: the waveform has no clkw")
    lv = [int(np.interp(tf + 200.0, t, cols["clkw"]) > vdd / 2) for tf in falls if tf + 200.0 <= t[-1]]
    if len(lv) < 3:
        raise sr.RunError("demux check: fewer than three clkb falling edges to judge clkw by")
    ok = all(a != b for a, b in zip(lv, lv[1:]))
    if not ok:
        sr.eprint(f"demux check: clkw does not toggle on every clkb falling edge (levels {lv})")
    return ok


# ------------------------------------------------------------------------------------------ benches
def capture(corner, run_dir, flop=None, src_delay=None):
    """benches/capture.sp: capture slack (ps) of every d_k and e, the byte check and demux_ma. The
    bench's phases lead by src_delay (ps, clkbuf_delay at this corner), so that the buffered edges land
    where its decisions are timed."""
    if flop is None:
        flop = flop_times(corner, sr.prepare(os.path.join(run_dir, "flop"), corner))
    if src_delay is None:
        src_delay = clkbuf_delay(corner, sr.prepare(os.path.join(run_dir, "clkbuf"), corner))
    figs = run_deck("capture.sp", corner, run_dir, ["demux_ma", "mux4_ma", "capture_run_done"],
                    {"tdl": f"{src_delay:.3f}p"})
    t, cols = read_wrdata(os.path.join(run_dir, "capture.txt"))
    vdd = corner.vdd
    with open(os.path.join(run_dir, "cells.spice")) as f:
        caps = captures(f.read())
    # checked window: from the second byte (the first has bits from before b0) to the last full edge
    t_from = T0_CAPTURE + 500.0
    t_to = T0_CAPTURE + NB_CAPTURE * UI + 100.0
    if t[-1] < t_to + 150.0:
        raise sr.RunError("benches/capture.sp: the waveform ends before the checked window does")
    sl = capture_slack(t, cols, caps, flop, vdd, t_from, t_to)
    out = {"capture_slack_ps": min(min(s, h) for s, h in sl.values()),
           "capture_setup_slack_ps": min(s for s, h in sl.values()),
           "capture_hold_slack_ps": min(h for s, h in sl.values())}
    for inst, (s, h) in sl.items():
        out[f"capture_{inst}_ps"] = min(s, h)
    bits = deck_bits("capture.sp", "bits")
    ebits = deck_bits("capture.sp", "ebits")
    ok, n, off = byte_check(t, cols, bits, ebits, vdd)
    out.update({"demux_ok": ok, "demux_bytes": n, "demux_ma": figs["demux_ma"], "mux4_ma": figs["mux4_ma"]})
    return out


def lane_captures(netlist_text, column):
    """(data column, clock column, edge) for each capture, for unaroll_meas slack in the lane; column maps
    a demux port to its waveform column, e.g. lambda p: "v(clkb)" if p == "clkb" else f"v(xrx.{p})"."""
    return [(column(c["data"]), column(c["clock"]), c["edge"]) for c in captures(netlist_text)]


def demux_check(corner, run_dir, src_delay=None):
    """benches/demux.sp: the demux alone, from drivers of its sources' strength: demux_ok, demux_ma."""
    if src_delay is None:
        src_delay = clkbuf_delay(corner, sr.prepare(os.path.join(run_dir, "clkbuf"), corner))
    figs = run_deck("demux.sp", corner, run_dir, ["demux_ma", "demux_run_done"], {"tdl": f"{src_delay:.3f}p"})
    t, cols = read_wrdata(os.path.join(run_dir, "demux.txt"))
    ok, n, off = byte_check(t, cols, deck_bits("demux.sp", "bits"), deck_bits("demux.sp", "ebits"),
                            corner.vdd)
    return {"demux_ok": ok, "demux_bytes": n, "demux_ma": figs["demux_ma"]}


def measure(corner, run_dir):
    """The blocks bench's part: the clock buffer. The mux-latch has its own bench (its budget rows hold at
    the slow corners only), and the flops and the capture run in the capture bench."""
    return clkbuf(corner, run_dir)
