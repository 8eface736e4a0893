"""Running plain ngspice decks for the Unaroll benches.

A deck in benches/ is a plain ngspice deck. It reaches the corner and the cells through three files that
stand in its run folder:

    .include header.spice    models, temperature, seed, .param vdd rscale cscale pair_wire  (the corner)
    .include cells.spice     the leaf blocks (spice/<cell>.sp), as signoff hands them over
    .include levels.spice    the levels above the leaves (thrdac, slice, errslice, rx) and the bench driver

Under signoff the first two are $SIGNOFF_HEADER and $SIGNOFF_NETLIST. While designing (`deck` mode of
benches/unaroll.py) they are written from the locked corner table and from spice/<cell>.sp.

Every run gets a folder of its own, one ngspice thread, and its log is read: an ngspice error, a failed
measure, a time step too small or a missing figure is a failed run, never a zero.
"""
import os
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7/models/osdi/bsimcmg.osdi")
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7/models/ngspice/7nm_{}.pm")

# The levels above the leaves, and bench-only subcircuits. Order matters only for readability.
LEVELS = ["spice/thrdac.sp", "spice/slice.sp", "spice/errslice.sp", "spice/rx.sp", "benches/driver.sp"]

FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# Lines of an ngspice log that void a run.
BAD = [
    re.compile(r"\berror\b", re.I),
    re.compile(r"\bfailed\b", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"Transient op", re.I),       # not a DC solution here (see OPTRAN)
    re.compile(r"simulation interrupted", re.I),
    re.compile(r"\babort", re.I),
    re.compile(r"no such vector", re.I),
    re.compile(r"singular matrix", re.I),
    re.compile(r"can't find", re.I),
    re.compile(r"unknown subckt", re.I),
    re.compile(r"could not find", re.I),
]
# Lines that match BAD but are harmless banners of this ngspice and this kit.
BENIGN = [
    re.compile(r"unrecognized parameter", re.I),
    re.compile(r"^\s*\*"),
]


class RunError(RuntimeError):
    pass


def leaf_cells():
    """The leaf blocks, as listed in signoff/unaroll.toml's library.cells."""
    with open(os.path.join(ROOT, "signoff/unaroll.toml"), "rb") as f:
        cfg = tomllib.load(f)
    return cfg["library"]["cells"]


def corner_table():
    with open(os.path.join(ROOT, "signoff/unaroll.limits.toml"), "rb") as f:
        lim = tomllib.load(f)
    return {c["name"]: c for c in lim["corner"]}


class Corner:
    """The corner a run is at: from signoff's environment, or from the locked table while designing."""

    def __init__(self, name=None, overrides=None):
        if name is None and os.environ.get("SIGNOFF_HEADER"):
            self.name = os.environ.get("SIGNOFF_CORNER", "tt")
            self.process = os.environ["SIGNOFF_PROCESS"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.params = {
                "rscale": float(os.environ.get("SIGNOFF_RSCALE", "1")),
                "cscale": float(os.environ.get("SIGNOFF_CSCALE", "1")),
                "pair_wire": float(os.environ.get("SIGNOFF_PAIR_WIRE", "1")),
            }
            self.header_src = os.environ["SIGNOFF_HEADER"]
            self.netlist_src = os.environ["SIGNOFF_NETLIST"]
            self.under_signoff = True
        else:
            c = corner_table()[name or "tt"]
            self.name = c["name"]
            self.process = c["process"]
            self.vdd = float(c["vdd"])
            self.temp = float(c["temp"])
            self.params = {k: float(v) for k, v in c.get("params", {}).items()}
            self.header_src = None
            self.netlist_src = None
            self.under_signoff = False
        for k, v in (overrides or {}).items():
            if k == "vdd":
                self.vdd = float(v)
            elif k == "temp":
                self.temp = float(v)
            elif k == "process":
                self.process = v
            else:
                self.params[k] = float(v)
        self.overrides = dict(overrides or {})

    def header_text(self):
        lines = [
            f"* corner {self.name}",
            f".include {MODELS.format(self.process.upper())}",
            f".temp {self.temp:g}",
            f".param vdd={self.vdd:g}",
        ]
        lines += [f".param {k}={v:g}" for k, v in sorted(self.params.items())]
        return "\n".join(lines) + "\n"


def prepare(run_dir, corner):
    """Fill a run folder with header, cells, levels and .spiceinit."""
    os.makedirs(run_dir, exist_ok=True)
    hdr = os.path.join(run_dir, "header.spice")
    if corner.header_src and not corner.overrides:
        if os.path.abspath(corner.header_src) != os.path.abspath(hdr):
            shutil.copyfile(corner.header_src, hdr)
    elif corner.header_src:
        # signoff's header with this run's own parameter changes (sweeps inside a bench)
        with open(corner.header_src) as f:
            text = f.read()
        for k, v in corner.overrides.items():
            text = re.sub(rf"(?m)^\.param {k}=.*$", f".param {k}={v}", text)
        with open(hdr, "w") as f:
            f.write(text)
    else:
        with open(hdr, "w") as f:
            f.write(corner.header_text())
    cells = os.path.join(run_dir, "cells.spice")
    if corner.netlist_src:
        if os.path.abspath(corner.netlist_src) != os.path.abspath(cells):
            shutil.copyfile(corner.netlist_src, cells)
    else:
        # while designing, UNAROLL_BEHAV=cell,cell takes those blocks' behavioural twins (spice/behav/)
        behav = [c for c in os.environ.get("UNAROLL_BEHAV", "").split(",") if c]
        with open(cells, "w") as f:
            f.write("* leaf blocks, read from spice/<cell>.sp while designing\n")
            if behav:
                f.write(f"* behavioural twins: {', '.join(behav)}\n")
            for c in leaf_cells():
                p = os.path.join(ROOT, "spice", "behav" if c in behav else "", c + ".sp")
                if os.path.exists(p):
                    with open(p) as g:
                        f.write(g.read() + "\n")
    with open(os.path.join(run_dir, "levels.spice"), "w") as f:
        f.write("* levels above the leaves, and the bench driver\n")
        for p in LEVELS:
            ap = os.path.join(ROOT, p)
            if os.path.exists(ap):
                f.write(f".include {ap}\n")
    with open(os.path.join(run_dir, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\n")
        f.write(f"osdi {OSDI}\n")
    return run_dir


# An operating point that one method could not find and a later one found: ngspice warns on the way.
# These lines are harmless only when a stepping method then reports that it completed.
STEPPING = [re.compile(r"gmin stepping failed", re.I), re.compile(r"source stepping failed", re.I),
            re.compile(r"singular matrix", re.I)]
STEPPING_DONE = re.compile(r"(gmin|source) stepping completed", re.I)


def check_log(text, may_fail=()):
    bad = []
    lines = text.splitlines()
    done_at = [i for i, line in enumerate(lines) if STEPPING_DONE.search(line)]
    for i, line in enumerate(lines):
        if any(p.search(line) for p in STEPPING) and any(j > i for j in done_at):
            continue
        if any(b.search(line) for b in BENIGN):
            continue
        if any(p in line for p in may_fail):
            continue
        if any(b.search(line) for b in BAD):
            bad.append(line.strip())
    return bad


def figures(text):
    out = {}
    for line in text.splitlines():
        m = FIG.match(line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


# Operating point of an rx-level deck (the whole receiver, clocks stopped). Its latches (SR latches,
# mux-latches, the demux's flops and dividers) give it many DC solutions, and which homotopy reaches one
# depends on the corner and the codes: in one sign-off run, source stepping from zero failed at ss_cold
# (CTLE code 7), ss_hot_rlo and ff_cold, where a Newton attempt first, or gmin stepping, succeeded
# (doc/design-notes.md). Such a deck carries .nodeset starting guesses for its latches
# (rxdeck.nodesets) and writes OPTRAN[0]; when its operating point fails, run() tries the
# next line in turn. None of them runs ngspice's transient op (tstep = tstop = 0): its result is the state
# after a short transient from zero, which with the 100 nF coupling capacitors and the decoupled vcm is
# not a DC solution (seen: rx_peak_db 14.9 dB where the DC solution gives 11.3 dB at ff_cold), so a log
# that shows one is a failed operating point too. Every line that passes ends in a converged DC solution.
# optran's first three fields switch the Newton iteration from the starting values, gmin stepping and
# source stepping on (1) or off (0), in that order.
OPTRAN = ["optran 1 0 1 0 0 0",      # Newton from the nodesets (rxdeck.nodesets), then source stepping
          "optran 0 1 1 0 0 0",      # gmin stepping, then source stepping
          "optran 0 0 1 0 0 0"]      # straight to source stepping
OP_FAILED = re.compile(r"operating point could not be simulated|Transient op|"
                       r"AC operating point failed|DC solution failed", re.I)


def run(deck_text, run_dir, name="run", timeout=3600, may_fail=(), expect=()):
    """Write deck_text to run_dir/name.sp, run ngspice on it there, check its log, return its figures.
    A deck whose operating point comes from OPTRAN[0] is run again with the next OPTRAN line when its
    operating point fails (each try's log kept as name.opK.log)."""
    lines = deck_text.splitlines()
    if OPTRAN[0] not in lines:
        return _run_once(deck_text, run_dir, name, timeout, may_fail, expect)
    for k, opt in enumerate(OPTRAN):
        text = "\n".join(opt if line == OPTRAN[0] else line for line in lines) + "\n"
        try:
            figs = _run_once(text, run_dir, name, timeout, may_fail, expect)
            if k:
                eprint(f"{name}: operating point by '{opt}', method {k + 1} of {len(OPTRAN)}")
            return figs
        except RunError:
            log = os.path.join(run_dir, name + ".log")
            with open(log) as f:
                failed_op = any(OP_FAILED.search(line) for line in f)
            if not failed_op or k == len(OPTRAN) - 1:
                raise
            shutil.copy(log, os.path.join(run_dir, f"{name}.op{k}.log"))
            # said plainly, without the log's own words: the next method's run is judged in full
            eprint(f"{name}: no operating point by '{opt}' (log {name}.op{k}.log); next '{OPTRAN[k + 1]}'")


def _run_once(deck_text, run_dir, name, timeout, may_fail, expect):
    path = os.path.join(run_dir, name + ".sp")
    with open(path, "w") as f:
        f.write(deck_text)
    log = os.path.join(run_dir, name + ".log")
    try:
        # stdout and stderr apart: a note on stderr can land inside a figure line of a merged stream
        p = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=run_dir, stdout=subprocess.PIPE,
                           stderr=subprocess.PIPE, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as e:
        with open(log, "w") as f:          # what it wrote before the time-out, to read
            for part in (e.stdout, e.stderr):
                f.write(part.decode(errors="replace") if isinstance(part, bytes) else (part or ""))
        raise RunError(f"{path}: ngspice timed out after {timeout} s (log {log})")
    with open(log, "w") as f:
        f.write(p.stdout)
        f.write("\n* ---- stderr ----\n")
        f.write(p.stderr)
    bad = check_log(p.stdout + "\n" + p.stderr, may_fail)
    if p.returncode != 0 or bad:
        raise RunError(f"{path}: ngspice exit {p.returncode}; " + "; ".join(bad[:5]) + f" (log {log})")
    figs = figures(p.stdout)
    missing = [e for e in expect if e not in figs]
    if missing:
        raise RunError(f"{path}: no figure {', '.join(missing)} in the log ({log})")
    return figs


def drop_repeats(d, path):
    """Rows of a transient waveform (time first) without the repeats at a breakpoint: ngspice steps past a
    transmission line's breakpoint by steps of about 1e-21 s, which print as one time. Every row after the
    first of a run at one printed time is dropped, when each of its values lies within a millionth of its
    column's largest magnitude of the first row's. Time that goes back, or one time with two different
    values, is an error."""
    import numpy as np
    dt = np.diff(d[:, 0])
    if np.any(dt < 0):
        raise RunError(f"{path}: time goes back at row {int(np.flatnonzero(dt < 0)[0]) + 2}")
    same = np.flatnonzero(dt == 0) + 1
    if not len(same):
        return d
    first = same - 1                    # the first row of each run of equal times
    for k in range(1, len(same)):
        if same[k] == same[k - 1] + 1:
            first[k] = first[k - 1]
    scale = 1e-6 * np.maximum(np.max(np.abs(d[:, 1:]), axis=0), 1e-12)
    if np.any(np.abs(d[same, 1:] - d[first, 1:]) > scale):
        raise RunError(f"{path}: two different values at one time")
    return np.delete(d, same, axis=0)


def read_deck(rel):
    with open(os.path.join(ROOT, rel)) as f:
        return f.read()


def eprint(*a):
    print(*a, file=sys.stderr, flush=True)


def parse_at(s):
    """'name=value,name=value' (a row's 'at', or --at while designing) as a dict."""
    out = {}
    for item in (s or "").split(","):
        if item.strip():
            k, v = item.split("=")
            out[k.strip()] = v.strip()
    return out


def dev_cli(description, dev_name, extra=()):
    """The command line shared by the block scripts: --corner (default: signoff's corner, else tt),
    --at name=value,..., --dir (default: $SIGNOFF_DIR, else build/dev/DEV_NAME-CORNER), plus the
    script's own flags, given as (args, kwargs) pairs. Returns (parsed arguments, corner, run folder)."""
    import argparse
    ap = argparse.ArgumentParser(description=description)
    ap.add_argument("--corner", default=None, help="a locked corner; default: signoff's corner, else tt")
    ap.add_argument("--at", default="", help="parameters, e.g. pair_wire=2")
    ap.add_argument("--dir", default=None, help="run folder")
    for args, kw in extra:
        ap.add_argument(*args, **kw)
    a = ap.parse_args()
    corner = Corner(a.corner, parse_at(a.at))
    run_dir = os.path.abspath(a.dir or os.environ.get("SIGNOFF_DIR")
                              or os.path.join(ROOT, "build/dev", f"{dev_name}-{corner.name}"))
    return a, corner, run_dir
