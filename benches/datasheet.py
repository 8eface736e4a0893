#!/usr/bin/env python3
"""Writes doc/datasheet.md and the results table of README.md from a sign-off run.

    python3 benches/datasheet.py [RUN] [--label "of .ci/run on commit abc1234"]

RUN is the folder that `signoff run signoff/unaroll.toml` leaves (default build/signoff/unaroll). The
verdicts are signoff's own, read from RUN/report.json: the run's verdict, and the status of each item of
its checks (each [[spec]] row, each [[fault]], each goal). The figures at each corner come from
RUN/spec/values.csv, which signoff writes for datasheets. Nothing here holds a figure against a limit.

A missing report or values file, a report without its verdict, its checks, the spec or faults check, an
item without a status, or a row of the configuration that the report does not judge stops the script
with the reason, and neither file is written.
"""
import argparse
import csv
import datetime
import fnmatch
import json
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"

# the printed row of the CTLE code at which the lane bench took its figures
LANE_CODE_ROW = "lane_ctle_code"

# figures that the model makes (the rest are the transistor schematic's, the logic bench's or the flow's)
MODEL_FIGURES = {"blocks.train_cycles", "blocks.train_flags", "blocks.eye_width_ui", "blocks.ctle_code",
                 "blocks.reset_train_flags", "blocks.codes_trained", "lane.ctle_code"}
SOURCES = {"lane.model_err_pct": "model and schematic", "logic": "logic bench (RTL)", "flow": "logic's layout"}

STATUS_KEYS = ("status", "result", "verdict", "state", "outcome")
NAME_KEYS = ("name", "item", "check", "id", "key")
STATUS_WORDS = {"pass": "pass", "passed": "pass", "ok": "pass", "met": "pass",
                "fail": "fail", "failed": "fail", "missed": "fail", "error": "fail",
                "pending": "pending", "open": "pending",
                "n/a": "n/a", "na": "n/a", "skipped": "n/a",
                "stretch": "printed", "printed": "printed", "recorded": "printed", "info": "printed"}
CAUGHT = {"pass": "yes", "fail": "**no**", "pending": "open (signoff/pending)", "printed": "printed", "n/a": "n/a"}


class Refused(Exception):
    """The run's files cannot be read as the datasheet needs them."""


# --- signoff's report ---

def status_of(entry, where):
    """The normalised status of a check or item: pass, fail, pending, n/a or printed."""
    for k in STATUS_KEYS:
        if k in entry:
            v = entry[k]
            if isinstance(v, bool):
                return "pass" if v else "fail"
            word = re.match(r"[a-z/]*", str(v).strip().lower()).group(0)
            if word in STATUS_WORDS:
                return STATUS_WORDS[word]
            raise Refused(f"{where}: status '{v}' is none of pass, fail, pending, n/a")
    for k in ("passed", "pass", "ok"):
        if isinstance(entry.get(k), bool):
            return "pass" if entry[k] else "fail"
    raise Refused(f"{where}: no status (keys: {', '.join(sorted(entry)) or 'none'})")


def named(entries, where):
    """(name, entry) pairs of a list of named objects or of a mapping."""
    if isinstance(entries, dict):
        return [(k, v if isinstance(v, dict) else {"status": v}) for k, v in entries.items()]
    if not isinstance(entries, list):
        raise Refused(f"{where}: neither a list nor a mapping")
    out = []
    for i, e in enumerate(entries):
        if not isinstance(e, dict):
            raise Refused(f"{where}[{i}]: not an object")
        name = next((e[k] for k in NAME_KEYS if isinstance(e.get(k), str)), None)
        if name is None:
            raise Refused(f"{where}[{i}]: no name (keys: {', '.join(sorted(e))})")
        out.append((name, e))
    return out


def read_report(run):
    """(verdict, checks): checks maps a check's name to (status, {item: status})."""
    path = os.path.join(run, "report.json")
    if not os.path.isfile(path):
        raise Refused(f"{path}: missing; run `signoff run signoff/unaroll.toml` first")
    try:
        with open(path) as f:
            rep = json.load(f)
    except (OSError, ValueError) as e:
        raise Refused(f"{path}: not readable as JSON ({e})")
    if not isinstance(rep, dict):
        raise Refused(f"{path}: not an object")
    verdict = rep.get("verdict")
    if not isinstance(verdict, str) or not verdict.strip():
        raise Refused(f"{path}: no verdict")
    verdict = verdict.strip()
    if not verdict.upper().startswith("SIGNOFF"):
        verdict = "SIGNOFF " + verdict.upper()
    if "checks" not in rep:
        raise Refused(f"{path}: no checks")
    checks = {}
    for name, c in named(rep["checks"], f"{path}: checks"):
        items = {}
        for item, e in named(c.get("items", []), f"{path}: check {name}: items"):
            items[item] = status_of(e, f"{path}: check {name}, item {item}")
        checks[name] = (status_of(c, f"{path}: check {name}"), items)
    for need in ("spec", "faults"):
        if need not in checks:
            raise Refused(f"{path}: no '{need}' check (checks: {', '.join(sorted(checks)) or 'none'})")
    return verdict, checks


def by_first_part(items):
    """Item statuses grouped by the item's row or fault (an item may be ROW or ROW/CORNER/...): the
    worst of the group, fail before pending before pass."""
    order = {"fail": 0, "pending": 1, "pass": 2, "printed": 3, "n/a": 4}
    out = {}
    for item, st in items.items():
        key = item.split(":")[-1].split("/")[0]
        if key not in out or order[st] < order[out[key]]:
            out[key] = st
    return out


# --- the configuration, the figures, the pending list ---

def read_config(path):
    """(corners, rows, goals) of a sign-off configuration and the files it includes. corners: name ->
    params; rows: name -> dict of the [[spec]] keys plus 'locked' (the row is in an included file)."""
    corners, rows, goals, seen = {}, {}, [], set()

    def load(p, locked):
        full = os.path.join(ROOT, p)
        if full in seen:
            return
        seen.add(full)
        if not os.path.isfile(full):
            raise Refused(f"{p}: missing")
        with open(full, "rb") as f:
            cfg = tomllib.load(f)
        inc = cfg.get("include", [])
        for q in [inc] if isinstance(inc, str) else inc:
            load(q, True)
        for c in cfg.get("corner", []):
            corners[c["name"]] = c.get("params", {})
        for r in cfg.get("spec", []):
            rows[r["name"]] = dict(r, locked=locked)
        goals.extend(cfg.get("goal", []))

    load(path, False)
    if not rows:
        raise Refused(f"{path}: no [[spec]] row")
    return corners, rows, goals


def read_values(run):
    """(row, where) -> value or None, from spec/values.csv."""
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise Refused(f"{path}: missing; signoff writes it with report.json")
    out = {}
    with open(path, newline="") as f:
        rd = csv.DictReader(f)
        if not rd.fieldnames or not {"row", "where", "value"} <= set(rd.fieldnames):
            raise Refused(f"{path}: needs the columns row, where, value (has {rd.fieldnames})")
        for r in rd:
            try:
                out[(r["row"], r["where"])] = float(r["value"])
            except (TypeError, ValueError):
                out[(r["row"], r["where"])] = None
    return out


def read_pending(path):
    """The keys of the project's pending list."""
    keys = set()
    if os.path.isfile(path):
        with open(path) as f:
            for line in f:
                if line.strip() and not line.lstrip().startswith("#"):
                    keys.add(line.split()[0])
    return keys


# --- the tables ---

def corner_of(where, corners):
    """The corner's name when a point is a corner as it stands (its own params), else None."""
    parts = where.split()
    if not parts or parts[0] not in corners:
        return None
    for p in parts[1:]:
        k, _, v = p.partition("=")
        if str(corners[parts[0]].get(k)) != v:
            return None
    return parts[0]


def limit_text(r):
    lo, hi = r.get("min"), r.get("max")
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}"
    if lo is not None:
        return f">= {lo:g}"
    if hi is not None:
        return f"<= {hi:g}"
    return "printed"


def source_of(r):
    fig = r["figure"]
    if fig in MODEL_FIGURES:
        return "model"
    if fig in SOURCES:
        return SOURCES[fig]
    return SOURCES.get(fig.split(".")[0], "schematic")


def fmt(v):
    return "no value" if v is None else f"{v:.4g}"


def on_pending(key, pending):
    """Whether a key (NAME:CHECK:ITEM) stands on the pending list, whose keys may hold *."""
    return any(fnmatch.fnmatchcase(key, k) or fnmatch.fnmatchcase(key, k + ":*") for k in pending)


def verdict_text(name, st, pending, config_name):
    if st == "fail" and on_pending(f"{config_name}:spec:{name}", pending):
        return "open (signoff/pending)"
    return {"pass": "met", "fail": "**missed**", "pending": "open (signoff/pending)", "printed": "printed",
            "n/a": "n/a"}[st]


def series(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def lane_code_note(rows, values, corners):
    """The sentence under the results table that gives the CTLE code of each corner's lane figures; empty
    where the configuration has no row LANE_CODE_ROW."""
    if LANE_CODE_ROW not in rows:
        return ""
    lane = [n for n, r in rows.items() if r["locked"] and r["figure"].startswith("lane.") and "at" not in r]
    codes = []
    for c in corners:
        v = values.get((LANE_CODE_ROW, c))
        codes.append(f"{v:.0f} at {c}" if v is not None else f"none at {c} (the lane printed no code)")
    blocks = " The row ctle_code gives the blocks bench's choice, on its fit file." if "ctle_code" in rows else ""
    return (f"The lane bench's rows ({series(lane)}) were taken at the CTLE code that the lane's own training "
            f"chooses on its own fit file: {series(codes)}.{blocks}")


def build(run, config, pending_path, label):
    verdict, checks = read_report(run)
    corners, rows, goals = read_config(config)
    values = read_values(run)
    pending = read_pending(pending_path)
    config_name = os.path.splitext(os.path.basename(config))[0]
    spec_items = by_first_part(checks["spec"][1])
    fault_items = by_first_part(checks["faults"][1])

    judged = {}
    for name, r in rows.items():
        if name in spec_items:
            judged[name] = spec_items[name]
        elif r.get("stretch"):
            judged[name] = "printed"
        else:
            have = ", ".join(sorted(spec_items)[:8]) or "none"
            raise Refused(f"{run}/report.json: the spec check has no item for row {name} (items: {have} ...)")

    cols = list(corners)
    head = "| row | limit | unit | " + " | ".join(cols) + " | other points | from | signoff |"
    rule = "|---|---|---|" + "---|" * len(cols) + "---|---|---|"
    readme, sheet = [head.replace(" other points |", ""), rule[:-4]], [head, rule]
    for name, r in rows.items():
        pts = [(w, v) for (row, w), v in values.items() if row == name]
        at = {corner_of(w, corners): v for w, v in pts if corner_of(w, corners)}
        other = ", ".join(f"{w}: {fmt(v)}" for w, v in pts if not corner_of(w, corners)) or "-"
        cells = " | ".join(fmt(at[c]) if c in at else "-" for c in cols)
        tag = f"{name} (stretch)" if r.get("stretch") else name
        v = verdict_text(name, judged[name], pending, config_name)
        line = f"| {tag} | {limit_text(r)} | {r.get('unit', '')} | {cells} |"
        sheet.append(f"{line} {other} | {source_of(r)} | {v} |")
        if r["locked"]:
            readme.append(f"{line} {source_of(r)} | {v} |")

    faults = ["| fault | caught |", "|---|---|"]
    for name, st in fault_items.items():
        if st == "fail" and on_pending(f"{config_name}:faults:{name}", pending):
            st = "pending"
        faults.append(f"| {name} | {CAUGHT[st]} |")
    others = ["| check | status |", "|---|---|"]
    for name, (st, _) in checks.items():
        others.append(f"| {name} | {st} |")

    lane_bits = [v for (row, w), v in values.items() if row == "bits_checked" and v is not None]
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(os.path.join(run, "report.json")),
                                            datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    label = label or f"in {os.path.relpath(run, ROOT)} (report of {stamp})"
    note = (f"Generated by `benches/datasheet.py` from the sign-off run {label}: the verdicts from its "
            f"`report.json`, the figures from its `spec/values.csv`. Its verdict: **{verdict}**.")

    code_note = lane_code_note(rows, values, corners)
    readme_text = "\n".join([note, ""] + readme + (["", code_note] if code_note else []))
    sheet_text = "\n".join([
        "<!-- Generated by benches/datasheet.py (make datasheet) from a sign-off run; do not edit. -->",
        "",
        "# Unaroll datasheet",
        "",
        "Unaroll is a 16 Gb/s NRZ receiver slice on the ASAP7 predictive FinFET kit at 0.7 V, from the pad "
        "to a 16-bit word at 1 GHz, with the first DFE tap unrolled. Every figure is pre-layout. Each row "
        "says where its figure comes from: the transistor schematic (hand-written SPICE in ngspice), the "
        "model (C++ around the Verilated logic, on fit files that the blocks bench measures at that "
        "corner), or the logic bench. The design is described in `doc/architecture.md`.",
        "",
        note,
        "",
        "## Corners",
        "",
        "| corner | params |",
        "|---|---|",
    ] + [f"| {c} | {', '.join(f'{k} = {v}' for k, v in p.items())} |" for c, p in corners.items()] + [
        "",
        "## Figures",
        "",
        "\"signoff\" is the sign-off's verdict on the row at all its points; a stretch row is printed and "
        "gates nothing.",
        "",
    ] + sheet + ([
        "",
        code_note,
    ] if code_note else []) + [
        "",
        "## Bits simulated",
        "",
        f"The transistor lane checked {sum(lane_bits):.0f} bits of PRBS7 over {len(lane_bits)} runs "
        "(the row bits_checked at each of its points). A run this short proves no low error rate. The "
        "model's eye and bathtub at each trained CTLE code take 508 bits of PRBS7 and 65,536 bits of "
        "PRBS31, and its horizontal eye at 1e-12 is an estimate from Gaussian noise of 1 mV rms and "
        "random jitter of 0.5 ps rms (`doc/model.md`).",
        "",
        "## Planted faults",
        "",
    ] + faults + [
        "",
        "## Checks",
        "",
    ] + others + [""])
    return readme_text, sheet_text


def replace_between(text, block, path):
    pat = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if not pat.search(text):
        raise Refused(f"{path}: no '{BEGIN}' ... '{END}' markers")
    return pat.sub(lambda _m: f"{BEGIN}\n{block}\n{END}", text)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run", nargs="?", default=os.path.join(ROOT, "build/signoff/unaroll"))
    ap.add_argument("--label", default="", help="which run it was (command, commit), for the tables' note")
    ap.add_argument("--config", default="signoff/unaroll.toml", help="relative to the project's root")
    ap.add_argument("--pending", default=os.path.join(ROOT, "signoff/pending"))
    ap.add_argument("--readme", default=os.path.join(ROOT, "README.md"))
    ap.add_argument("--datasheet", default=os.path.join(ROOT, "doc/datasheet.md"))
    a = ap.parse_args()
    try:
        readme_block, sheet = build(os.path.abspath(a.run), a.config, a.pending, a.label)
        with open(a.readme) as f:
            readme = replace_between(f.read(), readme_block, a.readme)
    except Refused as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 1
    with open(a.readme, "w") as f:
        f.write(readme)
    with open(a.datasheet, "w") as f:
        f.write(sheet)
    return 0


if __name__ == "__main__":
    sys.exit(main())
