"""The rx instance and its static code sources, for the benches that simulate the whole receiver.

Codes are static CMOS levels from the logic; in transistor benches they are sources at 0 or vdd. A code
set is a plain dict (see Codes); this module writes the rx instance line and one source per code net.
"""
import os
from dataclasses import dataclass, field


def bits(value, n):
    """MSB-first list of n bits of a non-negative integer."""
    if value < 0 or value >= (1 << n):
        raise ValueError(f"code {value} does not fit {n} bits")
    return [(value >> i) & 1 for i in range(n - 1, -1, -1)]


@dataclass
class Codes:
    ctle: int = 7            # CTLE zero code c2..c0
    cal: int = 0             # 1: pads switched off, CTLE gates tied to vcm
    h1: int = 0              # h1 magnitude, 6 bits
    h2: int = 0              # signed tap 2 code, -31..31 (sign-magnitude on the pins)
    h3: int = 0              # signed tap 3 code
    frc: int = 0             # mux force
    fsel: int = 0
    t: int = 0               # signed error threshold, -255..255
    trim: dict = field(default_factory=dict)   # 'tr' (error slicer), 's0p', 's0n', ... : signed -63..63


def _sm(v, n):
    """sign-magnitude: (sign, MSB-first magnitude bits); sign 1 for negative."""
    if abs(v) >= (1 << n):
        raise ValueError(f"code {v} does not fit sign + {n} bits")
    return (1 if v < 0 else 0), bits(abs(v), n)


def code_levels(c: Codes):
    """Every code net of rx with its level (0 or 1), in rx's port order."""
    lv = {}
    for name, b in zip(["c2", "c1", "c0"], bits(c.ctle, 3)):
        lv[name] = b
    lv["cal"] = c.cal
    for i, b in zip(range(5, -1, -1), bits(c.h1, 6)):
        lv[f"h1_{i}"] = b
    for tap, v in (("h2", c.h2), ("h3", c.h3)):
        s, m = _sm(v, 5)
        lv[f"{tap}s"] = s
        for i, b in zip(range(4, -1, -1), m):
            lv[f"{tap}_{i}"] = b
    lv["frc"] = c.frc
    lv["fsel"] = c.fsel
    s, m = _sm(c.t, 8)
    lv["ts"] = s
    for i, b in zip(range(7, -1, -1), m):
        lv[f"t{i}"] = b
    s, m = _sm(c.trim.get("tr", 0), 6)
    lv["trs"] = s
    for i, b in zip(range(5, -1, -1), m):
        lv[f"tr{i}"] = b
    for k in range(4):
        for pn in "pn":
            s, m = _sm(c.trim.get(f"s{k}{pn}", 0), 6)
            lv[f"s{k}{pn}s"] = s
            for i, b in zip(range(5, -1, -1), m):
                lv[f"s{k}{pn}{i}"] = b
    return lv


OUTPUTS = ["q7", "q6", "q5", "q4", "q3", "q2", "q1", "q0", "eq1", "eq0", "clkb", "clkw"]


def rx_instance(c: Codes, pads=("padp", "padn"), clocks=("ck0in", "ck90in", "ck180in", "ck270in"),
                name="xrx", vdd="vdd", switchable=(), cell="rx"):
    """The rx instance line and a source on each of its global code nets cd_<code> (0 or vdd). cell
    RX_FRONT or RX_STILL: the rx less its demux (rx_front), which has no output ports."""
    lv = code_levels(c)
    lines = ["* rx, and its static codes: sources at 0 or vdd on the global code nets"]
    ports = list(pads) + list(clocks) + (OUTPUTS if cell == "rx" else []) + [vdd, "0"]
    lines.append(f"{name} " + " ".join(ports) + f" {cell}")
    # A code at 1 is tied to the lane's vdd through a 0 V source, so the current the DACs draw from their
    # code inputs counts in vdd's current (the lane's energy); a code at 0 is tied to ground.
    # Codes named in switchable are ground-referenced sources (0 or {vdd}) that a bench may alter.
    for k, v in lv.items():
        if k in switchable:
            lines.append(f"Vcd_{k} cd_{k} 0 {'{vdd}' if v else '0'}")
        else:
            lines.append(f"Vcd_{k} cd_{k} {vdd} 0" if v else f"Vcd_{k} cd_{k} 0 0")
    return "\n".join(lines) + "\n"


RX_FRONT = "rx_front"
RX_STILL = "rx_still"
DEMUX = "xdmx"
# the threshold DACs inside a slice (its two h1 networks, whose code buffers rx holds) and the error slicer
DACS = ("thrdac", "thrdac_network", "trimdac")
# each StrongARM's threshold nodes, which its DACs drive, in the levels that hold the StrongARMs
THRESHOLDS = {"slice": ("thpp", "thpn", "thnp", "thnn"), "errslice": ("thp", "thn")}
# A threshold node's DACs as one source: the network's 9 kohm and 0.45 kohm switch in parallel with
# trimdac's 76 kohm and 1.8 kohm, and the network's 40 fF (as benches/slicer_trip.sp drives the nodes)
DAC_R = "{(9k*rscale+0.45k)*(76k*rscale+1.8k)/(85k*rscale+2.25k)}"
DAC_C = "{40f*cscale}"


def _lines(text):
    """A netlist's lines with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def _cell(tok):
    """The cell of an instance line's tokens (instance parameters dropped)."""
    return [w for w in tok if "=" not in w][-1].lower()


def _still_cell(text, cell):
    """A slice or errslice subcircuit (its level file's text) as <cell>_still: its threshold DACs, whose
    codes are static, as one source a node at the level v<node> (an instance parameter) behind DAC_R,
    with DAC_C. Every other line is the level's own."""
    nodes = THRESHOLDS[cell]
    out, inside, dropped = [f"* {cell} with its threshold DACs as sources (benches/rxdeck.py)"], False, 0
    for line in _lines(text):
        tok = line.split()
        if tok[:2] == [".subckt", cell]:
            inside = True
            out.append(f".subckt {cell}_still " + " ".join(tok[2:]) + " " + " ".join(f"v{n}=0" for n in nodes))
            continue
        if inside and tok[:2] == [".ends", cell]:
            out.append("* the DACs' outputs at the operating point")
            for n in nodes:
                out += [f"Vdac_{n} dac_{n} vss {{v{n}}}", f"Rdac_{n} dac_{n} {n} {DAC_R}", f"Cdac_{n} {n} vss {DAC_C}"]
            out.append(f".ends {cell}_still")
            inside = False
            continue
        if not inside:
            continue
        if tok and tok[0][:1].lower() == "x" and _cell(tok) in DACS:
            dropped += 1
            if out and out[-1].startswith("*"):       # their comment line
                out.pop()
            continue
        out.append(line)
    if not dropped or inside or len(out) < 3:
        raise ValueError(f"rxdeck: no threshold DAC inside one {cell} subcircuit")
    return "\n".join(out) + "\n"


def still_cells(slice_text, errslice_text):
    """slice_still and errslice_still (_still_cell) from the levels' texts."""
    return _still_cell(slice_text, "slice") + _still_cell(errslice_text, "errslice")


def still_line(line, levels, path):
    """An instance line of slice or errslice as one of <cell>_still, its threshold sources at the levels
    of an operating point (node voltages by name) of the instance at path."""
    tok = line.split()
    cell = _cell(tok)
    try:
        lv = [f"v{n}={levels[f'{path}.{n}']:.9g}" for n in THRESHOLDS[cell]]
    except KeyError as e:
        raise ValueError(f"rxdeck: no operating-point level for {e}")
    return " ".join(tok[:-1]) + f" {cell}_still " + " ".join(lv)


def dac_prefixes(slice_text, errslice_text):
    """{cell: the instance names of its threshold DACs} for slice and errslice."""
    out = {}
    for cell, text in (("slice", slice_text), ("errslice", errslice_text)):
        out[cell] = [t[0].lower() for t in (ln.split() for ln in _lines(text))
                     if t and t[0][:1].lower() == "x" and _cell(t) in DACS]
    return out


def rx_front(rx_text, still=None, name="xrx"):
    """spice/rx.sp's subcircuit less its demux, as subcircuit rx_front with rx's ports less OUTPUTS: for a
    deck whose clocks stand still, where the demux holds its state and moves nothing before it (its
    inputs are the mux-latches' held outputs, its clocks are still). Every other line is rx's own.
    still: {"levels": {node: V}, "slice": spice/slice.sp's text, "errslice": spice/errslice.sp's text}
    gives rx_still instead, whose slices and error slicer also have their threshold DACs as sources
    (_still_cell) at the levels of an operating point of rx_front (node names of its instance name)."""
    top = RX_STILL if still else RX_FRONT
    what = "its demux and its threshold DACs" if still else "its demux"
    out, inside, dropped = [f"* rx less {what} (benches/rxdeck.py, {top}), from spice/rx.sp"], False, 0
    if still:
        out[:0] = [still_cells(still["slice"], still["errslice"])]
    for line in _lines(rx_text):
        tok = line.split()
        if tok[:2] == [".subckt", "rx"]:
            inside = True
            ports = [p for p in tok[2:] if p not in OUTPUTS]
            if len(ports) != len(tok) - 2 - len(OUTPUTS):
                raise ValueError("rxdeck.rx_front: rx's ports are not the ones rxdeck.OUTPUTS names")
            out.append(f".subckt {top} " + " ".join(ports))
            continue
        if inside and tok[:2] == [".ends", "rx"]:
            inside = False
            out.append(f".ends {top}")
            continue
        if not inside:
            continue
        if tok and tok[0].lower() == DEMUX:
            dropped += 1
            if out and out[-1].startswith("*"):       # its comment line
                out.pop()
            continue
        if tok and not tok[0].startswith("*") and set(tok[1:]) & set(OUTPUTS):
            raise ValueError(f"rxdeck.rx_front: {tok[0]} uses an output of rx, which rx_front does not have")
        if still and tok and tok[0][:1].lower() == "x" and _cell(tok) in THRESHOLDS:
            line = still_line(line, still["levels"], f"{name}.{tok[0].lower()}")
        out.append(line)
    if dropped != 1 or inside:
        raise ValueError(f"rxdeck.rx_front: not one demux instance {DEMUX} inside one rx subcircuit")
    return "\n".join(out) + "\n"


def nodesets_without(text, prefixes=(), names=()):
    """.nodeset lines less the nodes under the instance paths prefixes (e.g. 'xrx.xdmx.') and the nets
    names."""
    out = []
    for line in text.splitlines():
        if not line.startswith(".nodeset"):
            out.append(line)
            continue
        keep = []
        for w in line.split()[1:]:
            node = w.split(")")[0][2:].lower()
            if not (node.startswith(tuple(prefixes)) or node in names):
                keep.append(w)
        if keep:
            out.append(".nodeset " + " ".join(keep))
    return "\n".join(out) + "\n"


def still_prefixes(rx_text, slice_text, errslice_text, name="xrx"):
    """The instance paths that rx_front (still or not) leaves out: the demux, and the threshold DACs of
    every slice and of the error slicer (for nodesets_without)."""
    inner = dac_prefixes(slice_text, errslice_text)
    out = [f"{name}.{DEMUX}."]
    for line in _lines(rx_text):
        tok = line.split()
        if tok and tok[0][:1].lower() == "x" and _cell(tok) in inner:
            out += [f"{name}.{tok[0].lower()}.{x}." for x in inner[_cell(tok)]]
    return out


PHASES = ("ck0in", "ck90in", "ck180in", "ck270in")
UI_PS = 62.5
CLK_EDGE_1090_PS = 8.0  # edges of the ideal waveforms behind the clock drivers, 10-90 % (clockwave, driver.sp)


def rx_part(c: Codes, texts, guesses, levels=None, name="xrx"):
    """rx_front, or with levels rx_still: (its subcircuits, then its instance with its code sources and the
    starting guesses of the nodes it has). texts: the levels spice/rx.sp, slice.sp and errslice.sp;
    levels: node voltages of an operating point of the rx (op_levels), with this instance name."""
    rx_text, slice_text, err_text = texts
    still = None if levels is None else {"levels": levels, "slice": slice_text, "errslice": err_text}
    left_out = still_prefixes(*texts, name=name) if still else [f"{name}.{DEMUX}."]
    instance = rx_instance(c, name=name, cell=RX_STILL if still else RX_FRONT)
    return rx_front(rx_text, still, name), instance + nodesets_without(guesses, left_out, OUTPUTS)


def clock_sources(t_rise0_ps=None, t_stop_ps=None, nodes=PHASES, name="Vck"):
    """The four bench phases, each as a clock distribution delivers it: an ideal waveform (4 GHz, 50 %
    duty, 8 ps edges from 10 to 90 %: clockwave in benches/driver.sp) behind the clock driver of
    benches/driver.sp (two CMOS inverters on their own supply and 2 fF of route: 14 to 16 ps edges at the
    slow corners). The phases are in quadrature at their ideal waveforms, and the four drivers are equal.

    ck0's ideal waveform crosses 50 % rising at t_rise0_ps + m * 250 ps, and phase k lags by k UI; the
    driver's own delay comes on top (meas_digital.clkbuf_delay counts it, so a lane that places its
    phases by that delay places the buffered edges).
    Every run starts from the stopped state: ck0 and ck90 low, ck180 and ck270 high. The operating point
    is found there (the demux's flops take their complement clock from the opposite phase, so with all
    four phases low its toggle loops have no DC solution; in this state source stepping finds one).
    ck0 and ck90 rest low until the trough before their first rising crossing at least 80 ps into the run
    (clockfrom) and follow the waveform from then on; ck180 and ck270 are their complements throughout.
    Each phase is its stopped level as a DC source with the waveform's move in series: with the whole
    level in a B source, which source stepping does not scale, the operating point at ss_hot came out
    unsettled and the lane spent 881 steps of under 0.1 ps in its first 80 ps (doc/design-notes.md).
    With t_rise0_ps None the phases stand still in that state (AC and pulse runs).
    The waveforms are B sources of time: PWL corners would be simulator breakpoints, and the steps that
    ngspice cuts after each one cost the lane a sixth of its transient (doc/design-notes.md).
    The clock drivers are clock generation, which the lane's energy excludes: they have a supply of
    their own (source <name>vdd), not the lane's vdd.
    t_stop_ps is not needed by the waveforms; it is kept so that every caller states its run's span.
    """
    prefix = name[1:] if name[:1] in "Vv" else name
    vck = f"{prefix.lower()}_vdd"
    out = ["* bench phases (clock generation: not counted in the lane's energy)",
           f"V{prefix}vdd {vck} 0 {{vdd}}"]
    period = 4 * UI_PS
    for k, node in enumerate(nodes):
        gen = f"{node}_gen"
        out.append(f"X{prefix}drv{k} {gen} {node} {vck} 0 clkdrv")
        if t_rise0_ps is None:
            out.append(f"V{prefix}{k} {gen} 0 {'0' if k < 2 else '{vdd}'}")
            continue
        # the first rising crossing of this phase (ck180, ck270: of its complement) at least 80 ps in,
        # so that its rest until the trough before it is a whole flat stretch of the waveform
        r = (t_rise0_ps + (k % 2) * UI_PS) % period
        if r < period / 4 + 2 * CLK_EDGE_1090_PS + 1:
            r += period
        # the stopped level as a DC source, which source stepping scales with the supplies while the
        # operating point is found (a B source is not scaled), and the waveform's move riding on it
        out.append(f"V{prefix}{k} {gen}_rest 0 {'0' if k < 2 else '{vdd}'}")
        out.append(f"B{prefix}{k} {gen} {gen}_rest V = {'' if k < 2 else '-'}vdd*clockfrom(time, {r:.3f}p)")
    return "\n".join(out) + "\n"


def nodesets(vdd, cells_text, name="xrx"):
    """.nodeset lines that put every latch of the rx in one definite state for the operating point, with
    the clocks stopped (ck0, ck90 low; ck180, ck270 high). Slices 2 and 3 evaluate (their phase is high):
    their StrongARMs' regenerative nodes ra/rb are set apart; every SR latch holds outp = 0, outn = vdd;
    every mux output d = 0; in the demux (read from the cells in use) each flop's master m = 0 and its
    slave s = vdd (q = 0), each output latch x = 0. A nodeset is only Newton's starting guess, released
    once it converges: the operating point is still the circuit's own. Without them the balanced latches
    met their bifurcations during the homotopy (doc/design-notes.md)."""
    import meas_digital as md
    v = f"{vdd:g}"
    out = ["* starting guesses for the operating point (rxdeck.nodesets): one state for every latch"]
    for k in range(4):
        s_ = f"{name}.xs{k}"
        out.append(f".nodeset v({s_}.pp)=0 v({s_}.pn)={v} v({s_}.np)=0 v({s_}.nn)={v}")
        if k in (2, 3):
            out.append(f".nodeset v({s_}.xsap.ra)={v} v({s_}.xsap.rb)=0 v({s_}.xsan.ra)={v} v({s_}.xsan.rb)=0")
        out.append(f".nodeset v({name}.d{k})=0 v({name}.d{k}b)={v}")
    out.append(f".nodeset v({name}.e)=0 v({name}.eb)={v}")
    ports, body = md._subckt(cells_text, "demux")
    # the demux's ports as nets of the deck: inputs and phases inside rx, outputs at the top (OUTPUTS)
    top = {n: f"{name}.{n}" for n in ("d0", "d1", "d2", "d3", "e", "ck0", "ck90", "ck180", "ck270")}
    top.update({n: n for n in OUTPUTS})
    if not set(top) <= set(ports):
        raise ValueError("rxdeck.nodesets: the demux's ports are not the ones rx.sp connects")

    def net(n):
        return top.get(n) or f"{name}.xdmx.{n}"
    for line in body:
        tok = [w for w in line.split() if "=" not in w]
        if not tok[0].lower().startswith("x"):
            continue
        cell, pins, inst = tok[-1].lower(), tok[1:-1], f"{name}.xdmx.{tok[0]}"
        if cell == "dmx_ff":
            out.append(f".nodeset v({inst}.m)=0 v({inst}.mb)={v} v({inst}.s)={v} v({net(pins[3])})=0")
        elif cell == "dmx_lat":
            out.append(f".nodeset v({net(pins[3])})=0 v({net(pins[4])})={v}")
    return "\n".join(out) + "\n"


def op_values(raw_path):
    """Every vector of an operating point that ngspice wrote (write FILE all, filetype=ascii), by name:
    node voltages as 'v(node)'."""
    if not os.path.exists(raw_path):
        raise FileNotFoundError(f"{raw_path}: no operating point written")
    with open(raw_path) as f:
        lines = f.read().splitlines()
    try:
        nvar = int(next(l_ for l_ in lines if l_.startswith("No. Variables:")).split(":")[1])
        iv = lines.index("Variables:")
        ival = lines.index("Values:")
    except (StopIteration, ValueError):
        raise ValueError(f"{raw_path}: not an ngspice ascii raw file")
    names = [lines[iv + 1 + k].split()[1] for k in range(nvar)]
    vals = []
    for l_ in lines[ival + 1:]:
        parts = l_.split()
        if parts:
            vals.append(float(parts[-1]))
    if len(vals) != nvar:
        raise ValueError(f"{raw_path}: {len(vals)} values for {nvar} variables")
    return dict(zip(names, vals))


def op_levels(raw_path):
    """The node voltages of an operating point that ngspice wrote, by node name."""
    return {k[2:-1]: v for k, v in op_values(raw_path).items() if k.startswith("v(") and k.endswith(")")}


def nodesets_from_op(raw_path, keep=None):
    """.nodeset lines from an operating point that ngspice wrote (write FILE all, filetype=ascii): every
    node voltage of it, internal device nodes ('#') left out; with keep, only the nodes whose name
    starts with one of its strings (the rx's own, for a deck with other sources around it). Starting
    guesses only (see nodesets)."""
    out = [f"* starting guesses for the operating point: {os.path.basename(raw_path)}"]
    for n, v in op_values(raw_path).items():
        if n.startswith("v(") and "#" not in n and (keep is None or n[2:].startswith(tuple(keep))):
            out.append(f".nodeset {n}={v:.6g}")
    return "\n".join(out) + "\n"
