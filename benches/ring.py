"""Design review R1: the four-slice ring bench.

The four speculative muxes form a ring through their sel inputs. With h1 > c/2, a held decision that fell
inside +-h1 makes its mux an inverter of sel, and without the mux-latch a new decision of slice k-2 would
ripple round and flip d[n-3] shortly before bit n is sampled, so tap 3 would take the wrong sign.

This bench builds the four slices' decision paths as slice.sp has them (P and N StrongARMs, the mux-latch,
the 1 fF*pair_wire decision nets; each StrongARM's threshold nodes at its DACs' DC level at the h1 code,
solved on the h1 path as rx has it by benches/slicer_dac.sp, behind the DACs' output impedance as in
benches/slicer_trip.sp: the static DACs were two thirds of the deck's devices and most of its cost),
clocks them with the four bench phases (rxdeck.clock_sources: the bench's clock drivers) through clkbuf,
and feeds each slice's StrongARM pair a summer output: for bit n, y = c*(2 b[n] - 1) + h1*(2 b[n-1] - 1),
with h1 = 0.6 c (c = 100 mV) and the thresholds at the h1 code nearest 60 mV, behind the summer's output
resistance (1.2 kohm*rscale and 2 fF a side), for the repeating pattern 0 1 0 1 1 (five bits against
four slices, so every slice meets every case). Each decision net carries its loads in the lane: the
next mux's sel, the gates of four 5-fin tap devices on d and four on db (two summers), and the demux's
capture flop inputs (one on d0 and d1, two on d2 and d3; their master latches stand here). Each phase
carries, as their charge, its two flop pins (0.4 fF at tt) and, on phase 0, the error StrongARM's clock
(1.65 fF). It checks that d[n-3] (slice k+1's decision, which tap 3 of slice k reads) stays steady from
t_n - 50 ps to t_n + 20 ps, where t_n is slice k's buffered clock edge plus the StrongARM's aperture.

Figures: ring_margin_ps (the least distance of any d[n-3] transition outside that window; negative when
one falls inside), ring_errors (wrong decisions; the pattern is known), ring_checks (bits checked).
"""
import os

import numpy as np

import rxdeck
import spicerun as sr

UI = 62.5
C_MV = 100.0
H1_MV = 60.0
PATTERN = [0, 1, 0, 1, 1]
# 12 warm-up bits, then 20 checked (the last bit is not): every slice meets each of the pattern's five
# positions once. The ring is deterministic, so more periods repeat the same check.
NBITS = 33
WARMUP = 12
CM = 0.5            # the summer's output common mode (5/7 vdd at 0.7 V): used as (5/7)*vdd
T0 = 300.0          # ps: a rising 50 % crossing of ck0 at the bench source


def deck(levels, bits, ap, dbuf):
    """levels: {'p': (thp, thn), 'n': (thp, thn)}, the P and N slicers' threshold nodes (V) at the h1 code."""
    lines = ["Unaroll ring bench (design review R1): four slices' StrongARM pairs and mux-latches",
             ".include header.spice", ".include cells.spice", ".include levels.spice", "Vdd vdd 0 {vdd}",
             "* code rails", "Vhi hi 0 {vdd}", "Vlo lo 0 0",
             "* the summer taps' bias (drains at the summer output, sources on the tap tail)",
             "Vtapd tapd 0 0.5", "Vtaps taps 0 0.15",
             "* the DACs' output impedance (threshold network and trimdac in parallel, benches/slicer_trip.sp)",
             ".param rth={(9k*rscale+0.45k)*(76k*rscale+1.8k)/(85k*rscale+2.25k)} cth={40f*cscale}"]
    for side, (vp, vn) in levels.items():
        lines += [f"Vl{side}p l{side}p 0 {vp:.9g}", f"Vl{side}n l{side}n 0 {vn:.9g}"]
    for k in range(4):
        # bench phase k: slice k samples bit n = 4m + k
        lines.append(f"xcb{k} cin{k} ck{k} vdd 0 clkbuf")
        lines.append(f"Cw_ck{k} ck{k} 0 {{1f*cscale}}")
        lines.append(f"Cl_ck{k} ck{k} 0 {'2.05f' if k == 0 else '0.4f'}")
        # the summer output for slice k: y for its bits, held 4 UI around each sample
        pts = []
        for n in range(k, len(bits), 4):
            prev = bits[n - 1] if n > 0 else 0
            y = (C_MV * (2 * bits[n] - 1) + H1_MV * (2 * prev - 1)) / 1000
            t_n = T0 + n * UI + dbuf + ap      # the sampling instant: source edge, clock path, aperture
            t_a = t_n - 2 * UI
            if not pts:
                pts.append((0.0, y))
            else:
                pts.append((t_a - 5, pts[-1][1]))
            pts.append((t_a + 5, y))
        pw = " ".join(f"{t:.2f}p {v:.5f}" for t, v in pts)
        lines.append(f"Vy{k}d y{k}d 0 PWL({pw})")
        lines.append(f"By{k}p s{k}p 0 V = {{vdd*5/7}} + 0.5*v(y{k}d)")
        lines.append(f"By{k}n s{k}n 0 V = {{vdd*5/7}} - 0.5*v(y{k}d)")
        lines.append(f"Rs{k}p s{k}p y{k}p {{1.2k*rscale}}")
        lines.append(f"Rs{k}n s{k}n y{k}n {{1.2k*rscale}}")
        lines.append(f"Cs{k}p y{k}p 0 2f")
        lines.append(f"Cs{k}n y{k}n 0 2f")
        lines.append(f"Cw_y{k}p y{k}p 0 {{0.15f*cscale}}")
        lines.append(f"Cw_y{k}n y{k}n 0 {{0.15f*cscale}}")
        # the slice's decision path, as in slice.sp
        prev = (k - 1) % 4
        lines.append(f"xsap{k} y{k}p y{k}n ck{k} pp{k} pn{k} thpp{k} thpn{k} vdd 0 strongarm wire={{pair_wire}}")
        lines.append(f"xsan{k} y{k}p y{k}n ck{k} np{k} nn{k} thnp{k} thnn{k} vdd 0 strongarm wire={{pair_wire}}")
        for side in "pn":
            for pol in "pn":
                node = f"th{side}{pol}{k}"
                lines.append(f"Rd_{node} l{side}{pol} {node} {{rth}}")
                lines.append(f"Cd_{node} {node} 0 {{cth}}")
        lines.append(f"xmux{k} pp{k} np{k} d{prev} lo lo ck{k} d{k} db{k} vdd 0 mux wire={{pair_wire}}")
        for n_ in ("pp", "pn", "np", "nn", "thpp", "thpn", "thnp", "thnn"):
            w = "{0.15f*cscale*pair_wire}" if len(n_) == 2 else "{0.15f*cscale}"
            lines.append(f"Cw_{n_}{k} {n_}{k} 0 {w}")
        lines.append(f"Cw_d{k} d{k} 0 {{1f*cscale*pair_wire}}")
        lines.append(f"Cw_db{k} db{k} 0 {{1f*cscale*pair_wire}}")
        # the taps of two summers: four 5-fin gates on d and four on db
        for j in range(4):
            lines.append(f"Nt{k}d{j} tapd d{k} taps 0 nmos_slvt l=21n nfin=5")
            lines.append(f"Nt{k}b{j} tapd db{k} taps 0 nmos_slvt l=21n nfin=5")
        # the demux's capture flops on d, their masters as in spice/demux.sp: d0 and d1 on their own
        # phases; d2 and d3 on clkb, one master open and one closed
        gates = [f"ck{k} ck{(k + 2) % 4}"] if k < 2 else ["hi lo", "lo hi"]
        for j, g in enumerate(gates):
            lines.append(f"xdm{k}{j} d{k} {g} dm{k}{j} dm{k}{j}b vdd 0 dmx_lat wg=2 wyn=2 wyp=3")
    t_stop = T0 + len(bits) * UI + 200
    lines.insert(11, rxdeck.clock_sources(T0, t_stop, nodes=("cin0", "cin1", "cin2", "cin3")))
    vecs = " ".join(f"v(d{k}) v(ck{k})" for k in range(4))
    lines.append(f"""
* the latches' operating point: straight to gmin stepping (doc/notes/digital.md)
.option noopiter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* largest step 2 ps: against 1 ps at ss_hot, ring margin 44.79 -> 44.38 ps and 15 % less CPU
tran 1p {t_stop:.0f}p 0 2p
wrdata ring.txt {vecs}
echo "ring_done = 1"
.endc
.end
""")
    return "\n".join(lines) + "\n"


def measure(corner, run_dir, h1_code=None, ap=None, dbuf=None):
    import meas_digital
    import meas_slicer
    if ap is None:
        ap = meas_slicer.aperture(corner, sr.prepare(os.path.join(run_dir, "aperture"), corner))
    if dbuf is None:
        dbuf = meas_digital.clkbuf_delay(corner, sr.prepare(os.path.join(run_dir, "clkbuf"), corner))
    dac, trips = meas_slicer._measure_trips(corner, sr.prepare(os.path.join(run_dir, "h1"), corner),
                                            with_err=False)
    if h1_code is None:
        tab, _ = meas_slicer._h1_curves(dac, trips)
        h1_code = int(np.argmin([abs(v * 1e3 - H1_MV) for v in tab[:64]]))
    levels = {"p": dac[h1_code], "n": dac[f"n{h1_code}"]}
    bits = [PATTERN[i % len(PATTERN)] for i in range(NBITS)]
    sr.run(deck(levels, bits, ap, dbuf), run_dir, name="ring", expect=["ring_done"])
    with open(os.path.join(run_dir, "ring.txt")) as f:
        names = f.readline().split()
        data = np.loadtxt(f, ndmin=2)
    col = {n: i for i, n in enumerate(names)}
    t = data[:, 0] * 1e12
    vdd = corner.vdd

    def crossings(v):
        s = v > vdd / 2
        idx = np.nonzero(s[1:] != s[:-1])[0]
        # linear interpolation of the vdd/2 crossing
        return np.array([t[i] + (vdd / 2 - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]) for i in idx])

    d = {k: data[:, col[f"v(d{k})"]] for k in range(4)}
    dx = {k: crossings(d[k]) for k in range(4)}
    margin, errors, checks = None, 0, 0
    for k in range(4):
        ck = data[:, col[f"v(ck{k})"]]
        rises = t[1:][(ck[:-1] < vdd / 2) & (ck[1:] >= vdd / 2)]
        for m, edge in enumerate(rises):
            n = int(round((edge - T0 - k * UI) / (4 * UI))) * 4 + k
            if n < WARMUP or n + 1 >= len(bits):
                continue
            t_n = edge + ap
            # the decision of bit n, read 2 UI after its edge (inside the latch's hold)
            dn = np.interp(edge + 2 * UI, t, d[k]) > vdd / 2
            errors += int(dn != bool(bits[n]))
            checks += 1
            x = dx[(k + 1) % 4]
            lo, hi = t_n - 50, t_n + 20
            inside = x[(x >= lo) & (x <= hi)]
            if inside.size:
                m_ = -float(min(np.min(inside - lo), np.min(hi - inside)))
            else:
                before = x[x < lo]
                after = x[x > hi]
                m_ = min(lo - before.max() if before.size else 1e3, after.min() - hi if after.size else 1e3)
            margin = m_ if margin is None else min(margin, m_)
    if not checks:
        raise sr.RunError("ring: no bit was checked")
    return {"ring_margin_ps": margin, "ring_errors": errors, "ring_checks": checks, "ring_h1_code": h1_code}
