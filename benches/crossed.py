#!/usr/bin/env python3
"""Each block's shortest bench at the crossed corners, outside the locked corner table."""
import argparse
import os
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

# one core a run: the machine is shared
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun as sr  # noqa: E402

# The crossings that the specification's ranges allow and no locked corner takes (0.7 V +-5 %, 0 to 105 C,
# rscale 1 +- 0.2, cscale 1 +- 0.1). A low cscale moves the CTLE's zero up, and at code 7 that costs more
# peaking than the smaller load gains (12.25 against 12.68 dB at ss_hot_rlo), so the least-peaking
# crossings take both passives low.
CROSSED = [
    {"name": "ss_cold_rlo", "process": "ss", "vdd": 0.665, "temp": 0, "rscale": 0.8, "cscale": 1.1,
     "reason": "slowest CMOS with the least gain, the bias's highest current and the servos' least headroom"},
    {"name": "ss_cold_rlo_clo", "process": "ss", "vdd": 0.665, "temp": 0, "rscale": 0.8, "cscale": 0.9,
     "reason": "slow and cold with the CTLE's zero at its highest and its degeneration at its least"},
    {"name": "ss_hot_rlo_clo", "process": "ss", "vdd": 0.665, "temp": 105, "rscale": 0.8, "cscale": 0.9,
     "reason": "least peaking: ss_hot_rlo with the CTLE's zero at its highest"},
    {"name": "ff_hot_rlo_clo", "process": "ff", "vdd": 0.665, "temp": 105, "rscale": 0.8, "cscale": 0.9,
     "reason": "fast and hot at low supply with the least gain and the lightest loads"},
    {"name": "ff_hot_rhi_chi", "process": "ff", "vdd": 0.665, "temp": 105, "rscale": 1.2, "cscale": 1.1,
     "reason": "fast and hot at low supply with the least bias current and the lowest common mode"},
    {"name": "ff_cold_rlo_clo", "process": "ff", "vdd": 0.735, "temp": 0, "rscale": 0.8, "cscale": 0.9,
     "reason": "fastest CMOS with low R: the highest common mode and the least gain of the fast side"},
    {"name": "ff_cold_rhi_chi", "process": "ff", "vdd": 0.735, "temp": 0, "rscale": 1.2, "cscale": 1.1,
     "reason": "the summer's slowest tap step: its highest gain and load resistance with the most capacitance"},
]
LOCKED = sr.corner_table()
if any(c["name"] in LOCKED for c in CROSSED):
    raise SystemExit("a crossed corner takes a locked corner's name")


def corner(name):
    """A crossed corner: the locked table's tt with every field overridden, under the crossing's name. A
    locked corner's name gives that corner as it stands, for reference."""
    if name in LOCKED:
        return sr.Corner(name)
    c = next(x for x in CROSSED if x["name"] == name)
    out = sr.Corner("tt", {k: c[k] for k in ("process", "vdd", "temp", "rscale", "cscale")})
    out.name = name
    return out


# the benches, each the shortest that measures its block
def parts(sub):
    import blocks
    fn = dict(blocks.PARTS)[sub]
    return lambda c, d: fn(c, d, {})


def rx_peaking(c, d):
    import meas_rx
    return meas_rx.measure(c, d, codes=[7], whole=False)


def ring(c, d):
    import ring as ring_bench
    return ring_bench.measure(c, d)


def capture(c, d):
    import meas_digital as md
    figs = md.clkbuf(c, sr.prepare(os.path.join(d, "clkbuf"), c))
    flop = md.flop_times(c, sr.prepare(os.path.join(d, "flop"), c))
    figs.update({"flop_setup_ps": flop["setup"], "flop_hold_ps": flop["hold"]})
    figs.update(md.capture(c, d, flop, figs["clkbuf_src_delay_ps"]))
    return figs


def mux(c, d):
    import meas_digital as md
    return md.mux(c, d)


def cal(c, d):
    import meas_ctle
    return meas_ctle.measure_cal(c, d)


# (name, figure prefix of its rows, function): the CTLE deck holds the bias block and the summers' operating
# points; rx_peaking is the rx part of the blocks bench at code 7 only (row rx_peaking); cal is the CTLE
# with cal on against PRBS31 (R3)
BENCHES = [
    ("ctle", "blocks", parts("ctle")),
    ("summer", "blocks", parts("summer")),
    ("slicer", "blocks", parts("slicer")),
    ("clkbuf", "blocks", parts("clkbuf")),
    ("rx", "blocks", rx_peaking),
    ("ring", "ring", ring),
    ("capture", "capture", capture),
    ("mux", "mux", mux),
    ("cal", "cal", cal),
]

# the figures each block's table shows, beside those its rows judge
SHOWN = {
    "ctle": ["ctle_peak_db", "ctle_dc_c7_db", "ctle_cm_v", "ctle_servo_vds_v"],
    "bias": ["bias_ictle_ua", "bias_isum0_ua", "bias_isum3_ua"],
    "summer": ["summer_gain", "summer_pole_ghz", "summer_tap_settle_ps", "summer_tap_lsb_mv",
               "summer_tap_step_min_mv", "summer_cm_err_mv", "summer_servo_vds_v"],
    "slicer": ["h1_zero_mv", "h1_max_mv", "h1_step_max_mv", "h1_step_min_mv", "err_thr_max_mv",
               "trim_range_mv", "sa_clk_q_ps"],
    "clkbuf": ["clkbuf_edge_ps", "clkbuf_delay_ps"],
    "rx": ["rx_peak_db"],
    "ring": ["ring_margin_ps", "ring_errors"],
    "capture": ["capture_slack_ps", "capture_setup_slack_ps", "capture_hold_slack_ps", "demux_ok"],
    "mux": ["mux_sel_d_ps", "mux_clk_d_ps", "mux_func_ok"],
    "cal": ["cal_residual_mv", "cal_residual_mean_mv", "cal_open_mv"],
}
# the summers' common mode and servo come from the CTLE's deck, the bias's currents too
SOURCE = {"bias": "ctle", "summer_cm_err_mv": "ctle", "summer_servo_vds_v": "ctle"}


def rows():
    """Every row with a limit, from the locked limits and the project's configuration."""
    out = []
    for path in ("signoff/unaroll.limits.toml", "signoff/unaroll.toml"):
        with open(os.path.join(sr.ROOT, path), "rb") as f:
            cfg = tomllib.load(f)
        for r in cfg.get("spec", []):
            if "min" in r or "max" in r:
                bench, _, fig = r["figure"].partition(".")
                out.append({**r, "bench": bench, "fig": fig})
    return out


def limit_text(r):
    if "min" in r and "max" in r:
        return f"{r['min']:g} to {r['max']:g}"
    return f">= {r['min']:g}" if "min" in r else f"<= {r['max']:g}"


def holds(r, v):
    return ("min" not in r or v >= r["min"]) and ("max" not in r or v <= r["max"])


def run_job(base, name, bench, fn):
    c = corner(name)
    d = sr.prepare(os.path.join(base, name, bench), c)
    t0 = time.time()
    try:
        figs = fn(c, d)
    except Exception as e:           # a bench that cannot run is a finding of the study, never a pass
        return name, bench, None, f"{type(e).__name__}: {e}", time.time() - t0
    return name, bench, figs, None, time.time() - t0


def verdict(name, r, v):
    """One line 'corner row figure = value (limit): met|missed', and whether the row holds."""
    ok = holds(r, v)
    where = f" (row held at {', '.join(r['corners'])})" if "corners" in r else ""
    word = ("met" if ok else "missed") + (", stretch" if r.get("stretch") else "")
    return (f"{name:<16} {r['name']:<22} {r['fig']} = {v:.4g} ({limit_text(r)} {r.get('unit', '')}): "
            f"{word}{where}"), ok


def judge(results, names):
    """Lines 'corner row figure = value limit met|missed', and the row lists per (corner, bench)."""
    lines, verdicts = [], {}
    for r in rows():
        for name in names:
            for bench, prefix, _ in BENCHES:
                figs = results.get((name, bench))
                if prefix != r["bench"] or not figs or r["fig"] not in figs:
                    continue
                line, ok = verdict(name, r, figs[r["fig"]])
                lines.append(line)
                verdicts.setdefault((name, bench), []).append((r["name"], ok))
    return lines, verdicts


def tables(results, failed, verdicts, names):
    """One markdown table a block: corner, its figures, the rows met and missed."""
    out = []
    for block, figs in SHOWN.items():
        out += [f"### {block}", "", "| corner | " + " | ".join(figs) + " | rows met | rows missed |",
                "|---" * (len(figs) + 3) + "|"]
        for name in names:
            cells = []
            for f in figs:
                bench = SOURCE.get(f, SOURCE.get(block, block))
                got = results.get((name, bench))
                cells.append(f"{got[f]:.4g}" if got and f in got else "failed" if (name, bench) in failed else "-")
            rows_of = verdicts.get((name, SOURCE.get(block, block)), [])
            if block == "bias" or block == "ctle":
                rows_of = [rv for rv in rows_of if rv[0].startswith(block)]
            elif block == "summer":
                rows_of += [rv for rv in verdicts.get((name, "ctle"), []) if rv[0].startswith("summer")]
            met = ", ".join(n for n, ok in rows_of if ok) or "-"
            missed = ", ".join(n for n, ok in rows_of if not ok) or "-"
            out.append(f"| {name} | " + " | ".join(cells) + f" | {met} | {missed} |")
        out.append("")
    return "\n".join(out)


def whole(base, name, bench):
    """The whole blocks bench (with the model's training at every code) or the whole lane at one corner;
    its figures go to figures.txt and rows.txt in its run folder, judged against the rows of that bench."""
    import contextlib
    import io
    import blocks
    import lane as lane_bench
    c = corner(name)
    d = sr.prepare(os.path.join(base, name, bench), c)
    out = io.StringIO()
    try:
        with contextlib.redirect_stdout(out):
            (blocks.main if bench == "blocks" else lane_bench.main)(c, d)
    finally:
        printed = out.getvalue()
        sys.stdout.write(printed)
        with open(os.path.join(d, "figures.txt"), "w") as f:
            f.write(printed)
    figs = {}
    for line in printed.splitlines():
        key, eq, value = line.partition(" = ")
        if not eq:
            raise sr.RunError(f"{bench} at {name}: a line that is not a figure: {line!r}")
        figs[key.strip()] = float(value)
    lines = [verdict(name, r, figs[r["fig"]])[0] for r in rows() if r["bench"] == bench and r["fig"] in figs]
    print("\n".join(lines))
    with open(os.path.join(d, "rows.txt"), "w") as f:
        f.write("\n".join(lines) + "\n")


def record(run_dir, start=None):
    """run.txt in run_dir: the command and commit at the start, the wall and CPU time at the end."""
    os.makedirs(run_dir, exist_ok=True)
    path = os.path.join(run_dir, "run.txt")
    if start is None:
        git = ["git", "-C", sr.ROOT]
        commit = subprocess.run(git + ["rev-parse", "HEAD"], capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(git + ["status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True).stdout.strip()
        with open(path, "w") as f:
            f.write(f"command: {' '.join(sys.argv)}\ncommit: {commit}{' with local changes' if dirty else ''}\n"
                    f"started: {time.strftime('%Y-%m-%d %H:%M:%S')}\n")
        return
    cpu = os.times()
    with open(path, "a") as f:
        f.write(f"wall: {time.time() - start:.0f} s; ngspice and the script: "
                f"{cpu.children_user + cpu.children_system + cpu.user + cpu.system:.0f} CPU-s\n")


def main():
    ap = argparse.ArgumentParser(description=__doc__.strip())
    ap.add_argument("--corners", default="", help="some crossed corners, e.g. ss_cold_rlo,ff_hot_rlo_clo, or "
                    "locked ones for reference")
    ap.add_argument("--benches", default="", help="some benches: " + ",".join(b for b, _, _ in BENCHES))
    ap.add_argument("--jobs", type=int, default=2, help="benches at once, each one ngspice run at a time (at most 2)")
    ap.add_argument("--dir", default=os.path.join(sr.ROOT, "build/crossed"))
    ap.add_argument("--lane", default="", help="instead: the whole lane at this crossed corner (make model first)")
    ap.add_argument("--blocks", default="", help="instead: the whole blocks bench, with the model's training at "
                    "every CTLE code, at this crossed corner (make model first)")
    ap.add_argument("--list", action="store_true", help="print the crossed corners and stop")
    a = ap.parse_args()
    base = os.path.abspath(a.dir)

    if a.list:
        for c in CROSSED:
            print(f"{c['name']:<16} {c['process']} {c['vdd']:g} V {c['temp']:g} C rscale {c['rscale']:g} "
                  f"cscale {c['cscale']:g}: {c['reason']}")
        return 0

    if a.lane or a.blocks:
        bench, name = ("lane", a.lane) if a.lane else ("blocks", a.blocks)
        start = time.time()
        record(os.path.join(base, name, bench))
        try:
            whole(base, name, bench)
        except sr.RunError as e:
            sr.eprint("FAILED:", e)
            return 1
        finally:
            record(os.path.join(base, name, bench), start)
        return 0

    names = [n for n in a.corners.split(",") if n] or [c["name"] for c in CROSSED]
    wanted = [b for b in a.benches.split(",") if b] or [b for b, _, _ in BENCHES]
    unknown = (set(names) - {c["name"] for c in CROSSED} - set(LOCKED)) | (set(wanted) - {b for b, _, _ in BENCHES})
    if unknown:
        raise SystemExit("no crossed corner or bench named " + ", ".join(sorted(unknown)))

    jobs = [(n, b, fn) for n in names for b, _, fn in BENCHES if b in wanted]
    results, failed = {}, {}
    record(base)
    start = time.time()
    with ThreadPoolExecutor(max_workers=max(1, min(a.jobs, 2))) as ex:
        for name, bench, figs, err, wall in ex.map(lambda j: run_job(base, *j), jobs):
            if err:
                failed[(name, bench)] = err
                sr.eprint(f"FAILED: {name} {bench}: {err}")
                continue
            results[(name, bench)] = figs
            sr.eprint(f"{name} {bench}: {wall:.0f} s")
            for k, v in figs.items():
                print(f"{name} {bench} {k} = {v:.6g}", flush=True)

    record(base, start)
    with open(os.path.join(base, "figures.txt"), "w") as f:
        for (name, bench), figs in results.items():
            f.writelines(f"{name} {bench} {k} = {v:.6g}\n" for k, v in figs.items())
    lines, verdicts = judge(results, names)
    print("\n".join(lines))
    with open(os.path.join(base, "rows.txt"), "w") as f:
        f.write("\n".join(lines) + "\n")
    with open(os.path.join(base, "tables.md"), "w") as f:
        f.write(tables(results, failed, verdicts, names))
    for (name, bench), err in failed.items():
        print(f"{name} {bench} FAILED: {err}")
    # a row missed is a finding and changes nothing here; a bench that could not run fails the study
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
