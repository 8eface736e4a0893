#!/usr/bin/env python3
"""Design review R7: every decision net's wire capacitance doubles with pair_wire.

The wire-load study doubles the stated wire loads of the speculative pairs, their muxes and the decision
nets that the muxes drive. This check flattens rx (spice/rx.sp and the leaves it instantiates) at
pair_wire = 1 and 2, sums the capacitors on each decision net (d0..d3 and their complements, at every
level of the hierarchy), and on the nets between each speculative pair and its mux, and fails unless
each sum exactly doubles. It reads capacitor elements only: the wire models of the blocks.

Exit 0 and 'wirecheck: N nets double' when all hold; exit 1 naming each net that does not.
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FILES = ["channel", "term", "bias", "ctle", "clkbuf", "summer", "strongarm", "thrdac_network", "thrdac_buffers",
         "trimdac", "mux", "demux", "thrdac", "slice", "errslice", "rx"]
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def read_subckts():
    subs = {}
    for name in FILES:
        path = os.path.join(ROOT, "spice", name + ".sp")
        if not os.path.exists(path):
            raise SystemExit(f"wirecheck: missing {path}")
        lines = []
        for raw in open(path):
            line = raw.split("$")[0].rstrip("\n")
            if line.lstrip().startswith("*") or not line.strip():
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        cur = None
        for line in lines:
            tok = line.split()
            low = tok[0].lower()
            if low == ".subckt":
                ports, params = [], {}
                for t in tok[2:]:
                    if "=" in t:
                        k, v = t.split("=", 1)
                        params[k.lower()] = v
                    else:
                        ports.append(t.lower())
                cur = {"ports": ports, "params": params, "elems": []}
                subs[tok[1].lower()] = cur
            elif low == ".ends":
                cur = None
            elif cur is not None:
                cur["elems"].append(tok)
    return subs


def num(s):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", s.lower())
    if not m:
        raise ValueError(s)
    return float(m.group(1)) * (SI[m.group(2)] if m.group(2) else 1.0)


def value(expr, env):
    """A capacitor value: a number, or {expression} of numbers with SI suffixes and parameters."""
    e = expr.strip()
    if e.startswith("{") and e.endswith("}"):
        e = e[1:-1]
    e = e.lower()
    e = re.sub(r"(?<![a-z_])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])(?![a-z_])",
               lambda m: f"({m.group(1)}*{SI[m.group(2)]})", e)
    return float(eval(e, {"__builtins__": {}}, env))


def flatten(subs, cell, netmap, env, caps, path=""):
    sub = subs[cell]
    local_env = dict(env)
    for elem in sub["elems"]:
        kind = elem[0][0].lower()
        if kind == "c":
            a, b = elem[1].lower(), elem[2].lower()
            val = value(elem[3], local_env)
            for n in (a, b):
                if n not in ("0", "vss", "gnd"):
                    full = netmap.get(n, f"{path}{n}")
                    caps[full] = caps.get(full, 0.0) + val
        elif kind == "x":
            args = [t for t in elem[1:] if "=" not in t]
            inst_params = dict(t.split("=", 1) for t in elem[1:] if "=" in t)
            child = args[-1].lower()
            if child not in subs:
                continue
            conns = [a.lower() for a in args[:-1]]
            cs = subs[child]
            child_env = dict(env)
            for k, v in cs["params"].items():
                child_env[k] = value(v, env)
            for k, v in inst_params.items():
                child_env[k.lower()] = value(v, local_env)
            cmap = {}
            for p, c in zip(cs["ports"], conns):
                cmap[p] = netmap.get(c, f"{path}{c}")
            flatten(subs, child, cmap, child_env, caps, f"{path}{elem[0].lower()}.")


def caps_at(subs, pair_wire):
    env = {"cscale": 1.0, "rscale": 1.0, "pair_wire": float(pair_wire), "vdd": 0.7}
    caps = {}
    top = subs["rx"]
    netmap = {p: p for p in top["ports"]}
    flatten(subs, "rx", netmap, env, caps)
    return caps


def main():
    subs = read_subckts()
    c1, c2 = caps_at(subs, 1), caps_at(subs, 2)
    nets = [f"d{k}" for k in range(4)] + [f"d{k}b" for k in range(4)]
    nets += [f"xs{k}.{n}" for k in range(4) for n in ("pp", "pn", "np", "nn")]
    bad = []
    for n in nets:
        a, b = c1.get(n, 0.0), c2.get(n, 0.0)
        if a <= 0:
            bad.append(f"{n}: no wire capacitance at pair_wire=1")
        elif abs(b - 2 * a) > 1e-6 * a:
            bad.append(f"{n}: {a * 1e15:.3f} fF at pair_wire=1 but {b * 1e15:.3f} fF at 2 (does not double)")
    if bad:
        for b in bad:
            print("wirecheck:", b)
        print(f"wirecheck: FAIL, {len(bad)} of {len(nets)} decision and pair nets do not double")
        return 1
    for n in nets[:8]:
        print(f"wirecheck: {n} {c1[n] * 1e15:.3f} fF -> {c2[n] * 1e15:.3f} fF")
    print(f"wirecheck: {len(nets)} decision and pair nets double with pair_wire")
    return 0


if __name__ == "__main__":
    sys.exit(main())
