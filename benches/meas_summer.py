"""The summer's figures at one corner (bench 'blocks', part 'summer').

    measure(corner, run_dir, taps=None) -> dict   every figure below, from four ngspice runs in run_dir (and
                                         with taps, the table of tap_mv from the same runs)
    tap_mv(corner, run_dir) -> dict      {'h2': {code: mV}, 'h3': {code: mV}} for code = -31..31

Runs
  benches/summer_ac.sp   DC gain, linearity, AC gain and pole, output common mode, supply, input capacitance
                         (its operating point alone first, run_ac)
  benches/summer_tap.sp  tap steps at full code: settling to 90 % from the decision's 50 % crossing
  summer_dac (below)     signed codes of both taps by DC operating points

The tap weight t of a signed code (sign-magnitude on the pins, + for sign 0) is read from operating
points with the tap's decision at D = +1 and vin = 0: the summer gives outp - outn = A*vin - t*D, so
t = vo(code 0) - vo(code), and the main pair's own offset cancels. The other tap sits at code 0. The
figures take codes 0..31 and -31 of each tap (66 operating points); tap_mv takes all 63 signed codes.

Figures (tap weights in mV at the summer's output, differential)
  summer_gain, summer_gain_ac, summer_lin250, summer_pole_ghz, summer_g8_db, summer_pole_s1_ghz,
  summer_cm_v, summer_ma, summer_mw, summer_cin_ff, summer_gain_icm45, summer_gain_icm55,
  summer_cm_icm45_v, summer_cm_icm55_v                                   (summer_ac.sp)
  summer_tap_settle_ps (worst of h2 and h3, both edges), summer_t2r_ps ... summer_t3f_ps  (summer_tap.sp)
  summer_h2_fs_mv, summer_h2_neg_fs_mv, summer_h3_fs_mv, summer_h3_neg_fs_mv   t at +31 and -31
  summer_tap_lsb_mv        least full scale of the four over 31
  summer_tap_step_min_mv   least step between adjacent codes 0..31, both taps (> 0: monotonic)
  summer_tap_step_max_mv   largest such step
"""
import os
import re

import rxdeck
import spicerun as sr

AC_FIGS = ["summer_gain", "summer_gain_ac", "summer_lin250", "summer_pole_ghz", "summer_g8_db",
           "summer_pole_s1_ghz", "summer_cm_v", "summer_ma", "summer_mw", "summer_cin_ff",
           "summer_gain_icm45", "summer_gain_icm55", "summer_cm_icm45_v", "summer_cm_icm55_v"]
TAP_FIGS = ["summer_t2r_ps", "summer_t2f_ps", "summer_t3r_ps", "summer_t3f_ps", "summer_tap_settle_ps"]
TAPS = ("h2", "h3")
CODES = range(-31, 32)


# ngspice with the ASAP7 BSIM-CMG OSDI model now and then warns "singular matrix" inside dynamic gmin
# stepping (a node whose devices give no conductance yet at that step) and then completes the stepping
# and the operating point, or, when gmin stepping gives up, completes it by source stepping. spicerun
# voids a run on any such line. Here a singular-matrix warning is let through only when the same
# operating point then reports a gmin or source stepping completed; a singular matrix followed by the
# end of the analysis, or by a source stepping that failed (the last method), still voids the run.
RECOVERED = re.compile(r"(Dynamic|True) gmin stepping completed|source stepping completed", re.I)
ENDS = re.compile(r"No\. of Data Rows|Doing analysis|source stepping failed", re.I)


def run_checked(deck, run_dir, name, expect):
    figs = sr.run(deck, run_dir, name=name, may_fail=("singular matrix",), expect=expect)
    log = open(os.path.join(run_dir, name + ".log")).read().splitlines()
    n = 0
    for i, line in enumerate(log):
        if "singular matrix" not in line.lower():
            continue
        n += 1
        ok = False
        for nxt in log[i + 1:]:
            if RECOVERED.search(nxt):
                ok = True
                break
            if ENDS.search(nxt):
                break
        if not ok:
            raise sr.RunError(f"{run_dir}/{name}.log: singular matrix not recovered: {line.strip()}")
    if n:
        sr.eprint(f"{name}: {n} singular-matrix warning(s) inside gmin stepping, each recovered")
    return figs


def _code_nets(tap, code):
    """{net: 0 or 1} for a signed code of one tap: sign bit, then magnitude MSB first."""
    mag = abs(code)
    nets = {f"{tap}s": 1 if code < 0 else 0}
    for i in range(4, -1, -1):
        nets[f"{tap}_{i}"] = (mag >> i) & 1
    return nets


def dac_deck(vdd, codes):
    """One summer, inputs at 5/7 vdd; one operating point per (tap, signed code), that tap's decision at
    D = +1, the other tap at code 0. Code and decision levels are 0 or vdd (the corner's supply, written
    as a number: alter takes no parameters)."""
    nets = ["h2s", "h2_4", "h2_3", "h2_2", "h2_1", "h2_0", "h3s", "h3_4", "h3_3", "h3_2", "h3_1", "h3_0"]
    lines = [
        "summer_dac: tap weight at signed codes of h2 and h3, DC operating points",
        ".include header.spice",
        ".include cells.spice",
        "* operating points from gmin stepping (see benches/summer_ac.sp); reltol 1e-4: at the default 1e-3",
        "* an operating point may stop up to 0.3 mV (a fifth of an LSB) off at the outputs",
        ".options rshunt=1e9 noopiter reltol=1e-4",
        "Vdd vdd 0 dc {vdd}",
        "Vddb vddb 0 dc {vdd}",
        "* iref from the bias block; its spare outputs run to ground",
        "xbias bx0 iref bx1 bx2 bx3 vddb 0 bias",
        "Vbx0 bx0 0 0",
        "Vbx1 bx1 0 0",
        "Vbx2 bx2 0 0",
        "Vbx3 bx3 0 0",
        "* inputs at the common mode the CTLE holds, behind its output resistance",
        "Vcm cm 0 dc {vdd*5/7}",
        "Rip cm inp {295*rscale}",
        "Rin cm inn {295*rscale}",
        "Vd2 d2 0 dc 0",
        "Vd2b d2b 0 dc {vdd}",
        "Vd3 d3 0 dc 0",
        "Vd3b d3b 0 dc {vdd}",
    ]
    lines += [f"V{n} {n} 0 dc 0" for n in nets]
    lines += ["xs inp inn op on d2 d2b d3 d3b " + " ".join(nets) + " iref vdd 0 summer",
              ".control", "set num_threads=1"]
    state = {n: 0 for n in nets}
    for tap in TAPS:
        d, db = ("vd2", "vd2b") if tap == "h2" else ("vd3", "vd3b")
        lines += [f"alter {d} dc = {vdd}", f"alter {db} dc = 0"]
        for code in [c for t, c in codes if t == tap]:
            want = {n: 0 for n in nets}
            want.update(_code_nets(tap, code))
            for n in nets:
                if want[n] != state[n]:
                    lines.append(f"alter v{n} dc = {vdd if want[n] else 0}")
            state = want
            lines += ["op", "let vo = 1e3*(v(op) - v(on))", f'echo "{_tag(tap, code)} = $&vo"', "destroy"]
        lines += [f"alter {d} dc = 0", f"alter {db} dc = {vdd}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _tag(tap, code):
    return f"dac_{tap}_{'m' if code < 0 else 'p'}{abs(code):02d}"


def _run_dac(corner, run_dir, codes):
    """t in mV for each (tap, code): with D = +1, outp - outn = vo(0) - t, so t = vo(0) - vo(code)."""
    codes = sorted(set(codes) | {(t, 0) for t, _ in codes})
    figs = run_checked(dac_deck(corner.vdd, codes), run_dir, "summer_dac", [_tag(*tc) for tc in codes])
    out = {t: {} for t in TAPS}
    for t, c in codes:
        out[t][c] = figs[_tag(t, 0)] - figs[_tag(t, c)]
    return out


def tap_mv(corner, run_dir):
    """The tap weight t in mV (outp - outn = A*vin - t*D) at every signed code of h2 and h3, this corner."""
    return _run_dac(corner, run_dir, [(t, c) for t in TAPS for c in CODES])


def dac_figures(t):
    """From t at codes 0..31 and -31 of both taps: full scales, LSB, least and largest step."""
    figs = {}
    steps, fs = [], []
    for tap in TAPS:
        pos = [t[tap][c] for c in range(0, 32)]
        steps += [b - a for a, b in zip(pos, pos[1:])]
        figs[f"summer_{tap}_fs_mv"] = pos[31]
        figs[f"summer_{tap}_neg_fs_mv"] = t[tap][-31]
        fs += [pos[31], -t[tap][-31]]
    figs["summer_tap_lsb_mv"] = min(fs) / 31
    figs["summer_tap_step_min_mv"] = min(steps)
    figs["summer_tap_step_max_mv"] = max(steps)
    return figs


# summer_ac.sp's first loop and options line: its operating point runs first alone (summer_op), and the whole
# deck then starts each operating point from that solution (summer_ac), by Newton to reltol 1e-5 (at the
# deck's 1e-4 Newton stopped 6e-5 short in summer_gain, where gmin stepping at 1e-4, 1e-5 and 1e-6 agree)
AC_LOOP = "foreach vx -0.25 -0.01 0.01 0.25"
AC_OPTIONS = ".options rshunt=1e9 noopiter reltol=1e-4"
AC_NEWTON = ".options rshunt=1e9 reltol=1e-5"
OP_FIGS = ["summer_cm_v", "summer_ma", "summer_mw"]


def run_ac(run_dir):
    """summer_ac.sp's figures, from two runs (AC_LOOP)."""
    text = sr.read_deck("benches/summer_ac.sp")
    head, loop, _ = text.partition(AC_LOOP)
    if not loop or text.count("\n.control\n") != 1 or text.count("\n" + AC_OPTIONS + "\n") != 1:
        raise sr.RunError("benches/summer_ac.sp: no first loop, or not one .control and options line")
    raw = os.path.join(run_dir, "summer_op.raw")
    if os.path.exists(raw):                   # no stale solution can stand in for this run's
        os.remove(raw)
    op = head + 'set filetype=ascii\nwrite summer_op.raw all\necho "summer_op_done = 1"\n.endc\n.end\n'
    figs = run_checked(op, run_dir, "summer_op", OP_FIGS + ["summer_op_done"])
    try:
        guesses = rxdeck.nodesets_from_op(raw)
    except (OSError, ValueError) as e:
        raise sr.RunError(f"summer_op: {e}")
    rest = text.replace("\n" + AC_OPTIONS + "\n", "\n" + AC_NEWTON + "\n")
    rest = rest.replace("\n.control\n", "\n" + guesses + ".control\n")
    figs = {**run_checked(rest, run_dir, "summer_ac", AC_FIGS), **{k: figs[k] for k in OP_FIGS}}
    return {k: figs[k] for k in AC_FIGS}


def measure(corner, run_dir, taps=None):
    """The figures; a dict given as taps receives tap_mv's table (every signed code, the same run)."""
    figs = {}
    figs.update(run_ac(run_dir))
    tap = run_checked(sr.read_deck("benches/summer_tap.sp"), run_dir, "summer_tap", TAP_FIGS)
    figs.update({k: tap[k] for k in TAP_FIGS})
    if taps is None:
        codes = [(t, c) for t in TAPS for c in list(range(32)) + [-31]]
    else:
        codes = [(t, c) for t in TAPS for c in CODES]
    t = _run_dac(corner, run_dir, codes)
    figs.update(dac_figures(t))
    if taps is not None:
        taps.clear()
        taps.update(t)
    return figs


if __name__ == "__main__":
    a, c, d = sr.dev_cli("the summer's figures at one corner", "meas_summer", [
        (["--taps"], {"action": "store_true", "help": "print the tap weight of every signed code"})])
    sr.prepare(d, c)
    if a.taps:
        for tap, row in tap_mv(c, d).items():
            for code, mv in row.items():
                print(f"{tap}_{'m' if code < 0 else 'p'}{abs(code):02d}_mv = {mv:.6g}")
    else:
        for k, v in measure(c, d).items():
            print(f"{k} = {v:.6g}")
