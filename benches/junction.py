#!/usr/bin/env python3
"""Junction geometry of every transistor in spice/: check it (make test), or write it (--write).

The ASAP7 cards give drain and source junction capacitance only through the instance geometry asej,
adej, psej and pdej, which default to 0. Every instance carries the per-fin rule of doc/interfaces.md
(section "Junction geometry"): per fin, an area of FIN_PITCH x SD_LENGTH and a perimeter of
2 x SD_LENGTH on each of source and drain. The behavioural twins in spice/behav/ hold no transistors.
"""
import argparse
import glob
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

FIN_PITCH = 27e-9        # m
SD_LENGTH = 33e-9        # m: contacted poly pitch 54 nm less the 21 nm gate
AREA_PER_FIN = FIN_PITCH * SD_LENGTH
PERIMETER_PER_FIN = 2 * SD_LENGTH
KEYS = ("asej", "adej", "psej", "pdej")

DEVICE = re.compile(r"^N\S*\s", re.I)
PARAM = re.compile(r"\b([a-z]+)\s*=\s*([^\s$]+)", re.I)


def rule(nfin):
    area, perimeter = nfin * AREA_PER_FIN, nfin * PERIMETER_PER_FIN
    return {"asej": area, "adej": area, "psej": perimeter, "pdej": perimeter}


def geometry_text(nfin):
    """The continuation line that carries the rule: numbers for a fixed fin count, and expressions of
    the parameter for a fin count that is a subcircuit parameter ({name})."""
    if nfin.startswith("{"):
        name = nfin.strip("{}")
        return ("+ " + " ".join(f"{k}={{{name}*{AREA_PER_FIN:.4g}}}" for k in KEYS[:2]) + " "
                + " ".join(f"{k}={{{name}*{PERIMETER_PER_FIN:.4g}}}" for k in KEYS[2:]))
    return "+ " + " ".join(f"{k}={v:.4g}" for k, v in rule(float(nfin)).items())


def instances(path):
    """(line number, instance text with its continuation lines joined, index of its last line)."""
    with open(path) as f:
        lines = f.read().splitlines()
    out = []
    for i, line in enumerate(lines):
        if DEVICE.match(line):
            text = line.split("$")[0]
            j = i + 1
            while j < len(lines) and lines[j].startswith("+"):
                text += " " + lines[j][1:].split("$")[0]
                j += 1
            out.append((i + 1, text, j - 1))
    return out


def check(files):
    problems, count = [], 0
    for path in files:
        for lineno, text, _ in instances(path):
            count += 1
            params = {k.lower(): v for k, v in PARAM.findall(text)}
            where = f"{os.path.relpath(path, ROOT)}:{lineno}"
            if "nfin" not in params:
                problems.append(f"{where}: no nfin")
                continue
            missing = [k for k in KEYS if k not in params]
            if missing:
                problems.append(f"{where}: no {', '.join(missing)}")
                continue
            nfin = params["nfin"]
            if nfin.startswith("{"):
                want = geometry_text(nfin)[2:].split()
                got = [f"{k}={params[k]}" for k in KEYS]
                if got != want:
                    problems.append(f"{where}: {' '.join(got)}, the rule gives {' '.join(want)}")
                continue
            try:
                want = rule(float(nfin))
                got = {k: float(params[k]) for k in KEYS}
            except ValueError:
                problems.append(f"{where}: nfin or the geometry is not a number")
                continue
            for k in KEYS:
                if abs(got[k] - want[k]) > 1e-3 * want[k]:
                    problems.append(f"{where}: {k}={got[k]:.4g}, the rule gives {want[k]:.4g} for {nfin} fins")
    return count, problems


def write(files):
    """Puts the rule's geometry on a continuation line under each instance (renewing an old one)."""
    for path in files:
        with open(path) as f:
            lines = f.read().split("\n")
        out, i = [], 0
        while i < len(lines):
            line = lines[i]
            out.append(line)
            i += 1
            if not DEVICE.match(line):
                continue
            text = line.split("$")[0]
            while i < len(lines) and lines[i].startswith("+"):
                if re.match(r"^\+\s*asej=", lines[i]):
                    i += 1
                    continue
                text += " " + lines[i][1:].split("$")[0]
                out.append(lines[i])
                i += 1
            m = re.search(r"\bnfin\s*=\s*(\S+)", text)
            if not m:
                raise SystemExit(f"{path}: no nfin on the instance '{line.strip()}'")
            out.append(geometry_text(m.group(1)))
        with open(path, "w") as f:
            f.write("\n".join(out))


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--write", action="store_true", help="write the rule's geometry into spice/*.sp")
    a = ap.parse_args()
    files = sorted(glob.glob(os.path.join(ROOT, "spice", "*.sp")))
    if not files:
        print("junction: no netlists in spice/", file=sys.stderr)
        return 1
    if a.write:
        write(files)
    count, problems = check(files)
    for p in problems[:20]:
        print("junction:", p, file=sys.stderr)
    if count == 0:
        print("junction: no transistor instance found in spice/", file=sys.stderr)
        return 1
    if problems:
        print(f"junction: {len(problems)} problems in {count} instances", file=sys.stderr)
        return 1
    print(f"junction: {count} transistor instances in spice/ carry the per-fin geometry")
    return 0


if __name__ == "__main__":
    sys.exit(main())
