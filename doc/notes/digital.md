# Design notes: digital blocks (mux-latch, 4:8 demux, clock buffers)

Blocks: `spice/mux.sp`, `spice/demux.sp`, `spice/clkbuf.sp`; twins in `spice/behav/`. Benches:
`benches/mux.sp`, `clkbuf.sp`, `flop.sp`, `capture.sp`, `demux.sp`; `benches/meas_digital.py`
(`measure(corner, run_dir)`, the clock buffer, for the blocks bench; `mux` for the mux bench,
`benches/unaroll.py mux`); `benches/capture_check.py` (the capture bench, design review R2: clock buffer,
flops and capture). Planted faults: `tests/cases/r1_latch_transparent.patch` (mux; it must fail the mux-latch's
hold test `benches/mux_hold.py` at tt), `tests/cases/r2_wrong_edge.patch` (demux; it must fail the
capture-edge check on the demux's netlist, `benches/demux_edges.py`). Both tests run in `make test`. Ports are in `doc/interfaces.md`.

Each netlist gives the reason for every size in a comment beside the device; the points below are a
summary, the netlists are the reference.

## What each block is

### mux (26 devices; the first design had 36)

`d = frc ? (fsel ? dp : dn) : (sel ? dp : dn)`, transparent while `clk` is high, holding while it is low;
`db = !d`. Static CMOS with transmission gates, and the output stage is the latch:

- `s = frc ? fsel : sel`: two pass gates set by the static `frc`. In mission mode `sel` meets one 4+4-fin
  slvt pass gate and no logic stage. The fsel gate and `frcb` are 1-fin lvt (untimed).
- `sb = !s`: a 4/4-fin slvt inverter; both edges are timed, since it drives the sb halves of the mux gates.
- `dpb = !dp`, `dnb = !dn`: 5/5-fin slvt inverters. They isolate the StrongARMs' SR outputs, and 5 fins is
  the load that an SR output can carry.
- `xb = s ? dpb : dnb`: a pass-gate 2:1 mux of 6+6 fins. Half of each gate is switched by `s` itself, so
  both senses of a sel change (d = sel, d = !sel) start without waiting for `sb`.
- `d = !xb` while clk is high: a clocked (C2MOS) driver, 42-fin pmos stack and 30-fin nmos stack (round
  3; 18/13 before), with the clocked devices on the output side. clk -> d is one stage. The local `clkb`
  inverter is 28/4 fins (10/4 before), because its fall is in d's rising clk -> d.
- `db = !d`: a static 4/5-fin inverter on d (7/10 before), so db lags d by one inverter.
- Keeper: an lvt inverter `d = !db`, not clocked, pmos 5 fins and nmos 4 (round 4, and the crossed
  corners; 1+1 fins before, at a cost against no keeper at ss_hot of 0.5 ps on sel -> d, 0.9 ps on clk -> d
  and 1.1 ps on sel -> db, before the fourth nmos fin). It holds d2 and d3 while a demux flop's master opens
  onto them.

Compared with the first design (36 devices), the rework removed db's own clocked driver (it was fed from a
copy `x = !xb`) and the clocked keepers on both outputs. It also widened d's driver from 12/8 to 18/13
fins, the mux gates from 5+5 to 6+6, sb from 3/3 to 4/4, and clkb's inverter from 6/6 to 10/4 fins.

d is the timed output: it is the next mux's sel and what the demux captures. db comes about 11 ps after
d at the slow corners (round 3), on clk -> d as well, where the first design's db was as early as d.
Paths: sel -> d is the pass gate, the mux gate and the driver (sb in parallel); dp -> d the inverter, the
mux gate and the driver; clk -> d the driver alone; db adds its inverter to each. The latch breaks the
ring that the four muxes would otherwise form through their sel inputs (design review R1): while clk is
low, no change of sel, dp or dn reaches d. Loads (slice.sp, rx.sp): d and db each drive 1 fF*cscale*
pair_wire of wire and four 5-fin tap gates (pairs a and b in the summers of slices k+2 and k+3); d also
drives the next mux's sel pass gate and the demux's capture flops (d0, d1: one input each; d2, d3: two).
Flavours: slvt on the timed path, because the slow corners run at 0.665 V; lvt for the force logic and
the keeper. Every inner net carries `0.15f*cscale*wire`; the ports' wires are in the level above.

### clkbuf (4 devices)

A non-inverting chain of two slvt inverters, 4/6 fins into 16/24 fins (round 3; 3/5 into 12/18 before),
from the bench's phase (the clock distribution's last stage, 14 to 16 ps edges at the slow corners) to
the phase's clock net. The pmos are 1.5 times the nmos, so that rise and fall stay within 1.5 ps of each
other (the StrongARMs evaluate for the high half, and the demux takes the opposite phase as its
complement clock). It drives, per phase: two StrongARM clocks (each a 20-fin nmos_slvt tail and four
2-fin precharge gates; phase 0 also the error StrongARM's); one mux clk, that is, the 28/4-fin clkb
inverter and the 30-fin clocked nmos; two demux flops' clock or complement pins; and 1 fF*cscale of wire
(rx.sp). As charge on an edge at tt: 1.65 fF a StrongARM, 3.9 fF the mux, 0.4 fF two flop pins, about
12 fF on phase 0 with the buffer's own junctions. Target: 20-80 % edge at most 15 ps at every corner
(benches/clkbuf.sp, phase 0, the heaviest).

### demux (214 devices: 15 flops and 5 latches from one latch cell; the first design had 21 flops, 360)

Edge plan (t0 = the ck0 edge that samples b0; UI = 62.5 ps; clkb = ck90 / 2 rises at t0 + 62.5 and
t0 + 562.5 ps and falls at t0 + 312.5 ps, each a ck90 edge, plus clkb's own delay tb):

| capture | clock | takes |
|---|---|---|
| C0 | every ck180 edge | d0: b0 from t0 + 125, b4 from t0 + 375 (2 UI after each sample) |
| C1 | every ck270 edge | d1: b1 from t0 + 187.5, b5 from t0 + 437.5 |
| E1 | every ck180 edge | e: e(b0), then e(b4) |
| H0, H1, E0, H2, H3 | clkb's falling edge (t0 + 312.5 + tb), held for the byte | C0 (b0), C1 (b1), E1 (e(b0)), d2 (b2, 3 UI + tb after its sample, 1 UI before d2 moves), d3 (b3, 2 UI + tb after its sample) |
| q4, q5, eq1, q6, q7 | clkb's rising edge at t0 + 562.5 + tb (b7 + 2 UI) | C0 (b4), C1 (b5), E1 (e(b4)), d2 (b6) and d3 (b7) straight from the mux-latches |
| q0..q3, eq0 | output latches, open while clkb is high | H0..H3, E0 |

The H flops hold from one falling edge of clkb to the next, so each output latch passes one value
through the whole of clkb's high half: q0..q3 and eq0 change just after clkb's rising edge, as a flop's
q does (an H flop's slave and a byte-register flop's master would both be open while clkb is low: one
latch serves). clkw = clkb / 2 toggles on clkb's falling edges, where the logic samples q and eq, in
the middle of their stable window. `benches/meas_digital.py` reads the capture edges of the inputs from
the netlist.


- **Inputs.** C0 and E1 capture d0 and e on every ck180 edge; C1 captures d1 on every ck270 edge.
- **First nibble and e(b0).** On clkb's falling edge, H0..H3 and E0 take C0, C1, d2, d3 and E1, and
  hold them for the whole byte.
- **Byte register.** On clkb's rising edge, flops take q4 = C0, q5 = C1, q6 = d2, q7 = d3 and
  eq1 = E1. q0..q3 and eq0 are output latches on H0..H3 and E0, open while clkb is high: they change
  just after clkb's rising edge, as a flop's q does.
- **The logic** samples q and eq on clkb's falling edge.
- **No enables.** The first design took H0, H1, H2 and E0 straight from the inputs, with enables on
  their phases (en180); the rework needs no enable gate and no retimed enable.
- **dmx_lat** is the only storage cell, 6 devices:
  - a 2+2-fin slvt pass gate writes x while g is high (`wg`; the input flops' masters had 1+1 before
    round 3);
  - an lvt inverter gives `y = !x` (1/2 fins, sized by instance; 2/3 on the input flops' masters);
  - a 1-fin rvt inverter from y holds x, not clocked: the weakest device in the kit against the
    write path.
  - Every node is driven at DC in either clock state, so the operating point has a solution with the
    clocks stopped.
- **dmx_ff** is a master (open while ck is low) and a slave (open while ck is high), 12 devices.
- **Clocks.** The 4 GHz flops take their complement clock from the opposite phase. clkb is the slave
  output of the divider flop on ck90: its output inverter is 6/9 fins, written by a 2/4-fin master.
  clkbb = !clkb comes from a 5/7-fin lvt inverter and is also the divider's d. clkbb and clkb each drive
  the pass gates of 27 latches. The clkb flops' masters close when clkbb falls, one inverter after clkb
  rises, so their hold time includes that lag.
- **clkw** = clkb / 2, meant to toggle on clkb's falling edges: flop xdivw on clkbb, with d = clkwb
  from a 1-fin nmos / 2-fin pmos lvt inverter (with a 1-fin pmos it did not toggle at four of the five
  corners: failure 12 below).
- **Dividers** have no reset and no `.ic`. The state at power-up fixes the byte and word boundaries, and
  the logic aligns them later. With the clocks stopped (ck90 low, ck270 high) the divider's slave holds
  and its master follows clkbb, so the operating point has a solution. The lane's source stepping may
  leave a divider at its balance point (clkb about vdd/2); the transient leaves it within about 100 ps,
  before the first clock edge, and the benches align to clkb's actual edges.
- **Tried and dropped** in the latch: a 1-fin lvt keeper against 1+1 fins of lvt pass gate (the write
  stalled half way); 1+1 fins of slvt pass gate against the rvt keeper (clock to q 51 to 63 ps at the
  slow corners); an nmos write pass with a pmos hold pass (a node written or held through a single
  device ends where that device stops conducting: the operating point was singular).
- **Flavours and sizes:** slvt pass gates, lvt inverters, rvt keepers. Sizes are minimum except the
  clock and output drivers. Output flops are 2/3 fins, because they drive the logic's inputs or an
  output latch.

## Round 3: junction geometry, real sources and loads

Every transistor now carries its junction geometry (`doc/interfaces.md`), and the benches feed each block
through a real source and load it with its next stage: the phases through the bench's clock driver and
the clock buffer at its phase's loads, dp/dn and e from drivers of the SR latch's strength, d0..d3 (flop
and demux benches) from drivers of the mux-latch's output stage, codes through 1 kohm
(`doc/interfaces.md`, "Bench sources and loads").

### What the junction areas took (old benches and netlists)

Before: the sign-off run of `.ci/run` on commit 9fe98fb where it printed the figure (capture slack, ring
margin; sel -> d at ss_hot and ss_cold from attempt 3), at tt the blocks bench figures of that code, and
elsewhere the round-2 tables below (4-fin tap loads, marked r2). After: the code of commit 73bf239 with
the junction lines and nothing else, its blocks bench at tt (`build/dev/slicer/base_blocks_tt`) and its
`meas_digital.measure` and `ring.measure` at the other corners (scratch caller
`build/dev/slicer/scratch/base_sd.py`, folders `build/dev/slicer/base_C`; ss_hot_rlo's digital figures
are ss_hot's). Each cell is before -> after.

| figure | tt | ss_hot | ss_hot_rlo | ss_cold | ff_cold | row |
|---|---|---|---|---|---|---|
| mux_sel_d_ps | 20.6 -> 28.1 | 26.6 -> 37.2 | 26.6 -> 37.2 | 24.0 -> 33.7 | 17.3 r2 -> 23.1 | <= 20 at ss |
| mux_clk_d_ps | 7.3 -> 10.4 | 9.5 r2 -> 14.4 | 9.5 r2 -> 14.4 | 8.8 r2 -> 13.1 | 6.2 r2 -> 8.9 | <= 10 at ss |
| mux_data_d_ps | 18.0 r2 -> 25.6 | 22.8 r2 -> 33.6 | 22.8 r2 -> 33.6 | 20.5 r2 -> 30.3 | 15.5 r2 -> 21.2 | |
| clkbuf_edge_ps | 8.3 -> 8.7 | 10.9 r2 -> 11.6 | 10.9 r2 -> 11.6 | 9.7 r2 -> 9.8 | 7.2 r2 -> 7.8 | <= 15 |
| flop_setup_ps | 18.5 r2 -> 24.8 | 24.1 r2 -> 34.7 | 24.1 r2 -> 34.7 | 22.7 r2 -> 31.9 | 15.7 r2 -> 19.2 | |
| capture slack, pair_wire 1 | 42.9 -> 34.9 | 33.7 -> 17.2 | 33.7 -> 17.2 | 36.0 -> 23.2 | 48.0 -> 44.9 | >= 10 |
| ring_margin_ps | 47.4 -> 48.0 | 48.5 -> 49.3 | 48.5 -> 49.3 | 47.2 -> 48.6 | 46.3 -> 47.4 | >= 0 |

The mux's d node carries its own stacks' drains and its loads' junctions: a drain now draws about as much
charge as a gate (0.042 against 0.044 fF a fin, slvt, ss_hot; 0.012 fF without the geometry; scratch deck
build/dev/slicer/scratch/cap), so the driver's 31 fins of drain (1.3 fF) joined d's 5 fF of loads. With
the 42/30-fin driver they are 3 fF: an upsized driver buys less than it did.

### What round 3 changed

- **mux-latch driver** 18/13 -> 42/30 fins, local clkb inverter 10/4 -> 28/4, db's inverter 7/10 -> 4/5
  (sweeps at ss_hot and ss_cold, build/dev/slicer/scratch/mv and sw). clk -> d 14.4 -> 8.6 ps at
  ss_hot. The clock pin grew from 27 to 62 fins (3.9 fF of charge at tt), and xb's load with the
  driver's gates: dp -> d is 1.5 ps slower than with 36/26 fins, which gave 9.3 ps at ss_hot, too close
  to 10.
- **clock buffer** 3/5 + 12/18 -> 4/6 + 16/24 fins: phase 0 with the larger mux clock pin had a 12.9 ps
  edge at ss_hot (limit 15); now 11.1 ps.
- **demux input flops** (xc0, xc1, xe1, xh2, xh3, xq6, xq7): master pass gate 1+1 -> 2+2 fins, master
  inverter 1/2 -> 2/3 fins. With junctions and the decisions from their real drivers their setup at
  ss_hot was 46.9 ps and the capture slack 2.6 ps (capture_check at ss_hot, build/dev/slicer/cap1-ss_hot);
  now 25.1 ps and 22.6 ps. An slvt master inverter would give 2.8 ps more setup margin; not taken.
- **sel -> d** is not met and was not attempted this round: 39.3 ps at ss_hot and ss_hot_rlo, 35.2 ps at
  ss_cold (below). With the bench's real sources sel's own edge is slower than before, and the d node is
  heavier; the tap-2 loop it serves has room (lane, tt: `tap2_loop_ps`).

### Results (pair_wire = 1; the five locked corners)

Commands, per corner C: `python3 build/dev/slicer/scratch/mine.py C build/dev/slicer/r1-C` (scratch caller,
not committed, of `meas_digital.measure` and `ring.measure` as `benches/blocks.py` calls them, after the
slicer's figures; output `build/dev/slicer/r1-C.out`), and `python3 benches/capture_check.py --corner C
--at pair_wire=2 --dir build/dev/slicer/cap2w-C`.

| figure | tt | ss_hot | ss_hot_rlo | ss_cold | ff_cold | row |
|---|---|---|---|---|---|---|
| mux_sel_d_ps | 29.7 | 39.3 | 39.3 | 35.2 | 24.6 | <= 20 at ss (missed) |
| mux_sel_db_ps | 37.3 | 50.2 | 50.2 | 44.9 | 30.3 | |
| mux_clk_d_ps | 6.35 | 8.64 | 8.64 | 8.19 | 4.86 | <= 10 at ss |
| mux_clk_db_ps | 14.6 | 19.9 | 19.9 | 18.4 | 11.5 | |
| mux_data_d_ps | 27.6 | 36.7 | 36.7 | 32.6 | 22.8 | |
| mux_func_ok | 1 | 1 | 1 | 1 | 1 | |
| clkbuf_edge_ps | 8.22 | 11.13 | 11.13 | 9.25 | 6.90 | <= 15 |
| clkbuf_delay_ps (buffer) / src (driver + buffer) | 15.1 / 28.5 | 20.1 / 38.4 | 20.1 / 38.4 | 18.1 / 34.8 | 12.3 / 22.8 | |
| clkbuf_ma | 0.042 | 0.038 | 0.038 | 0.035 | 0.050 | |
| flop_setup_ps / flop_hold_ps | 17.7 / 1.1 | 25.1 / 3.2 | 25.1 / 3.2 | 21.9 / 2.1 | 13.2 / 0.2 | |
| demux_capture_slack_ps (pair_wire 1) | 41.4 | 22.6 | 22.6 | 30.5 | 47.0 | >= 10 |
| capture_slack_ps at pair_wire 2 | 39.5 | 19.7 | 19.7 | 27.8 | 47.5 | >= 10 |
| demux_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| demux_ma | 0.078 | 0.068 | 0.068 | 0.068 | 0.088 | 0.4 mW |
| ring_margin_ps | 43.8 | 44.8 | 45.0 | 44.9 | 44.3 | >= 0 |
| ring_errors (of 47) | 0 | 0 | 0 | 0 | 0 | 0 |

ss_hot and ss_hot_rlo differ only in rscale; the mux, clock buffer and demux have no resistor, so their
figures are equal (the ring and the StrongARM see the summer's and the DACs' resistances).

Twins (`spice/behav/`, same ports): the mux's and the clock buffer's constants were refitted to the tt
column. With both twins in the same benches at tt (`UNAROLL_BEHAV=mux,clkbuf`, build/dev/slicer/
twin-tt): sel -> d 29.9 ps (cell 29.7), clk -> d 6.28 (6.35), dp -> d 27.8 (27.6), clk -> db 14.5
(14.6); clock edge 8.26 (8.22), buffer delay 15.3 (15.1). The demux twin was not re-run.

### Planted faults on the round-3 netlists

The junction lines and the round-3 sizes moved the lines that the two patches touch, so both were made
again with the same slip: `tests/cases/r1_latch_transparent.patch` ties the gates of the mux-latch
driver's clocked pair (Nd2p, Nd2n) to vss and vdd; `tests/cases/r2_wrong_edge.patch` captures d0 on ck90
instead of ck180 (xc0). Each ran with its command from `signoff/unaroll.toml` at tt in a patched copy
and in a clean one (`rsync -a --exclude build --exclude .git --exclude meas/build ./ COPY/`, then
`patch -p1 < tests/cases/NAME.patch` in the patched copy; folders build/dev/slicer/faults/{r1,r2,clean},
outputs beside them). The two scripts then also judged their figures (the messages and exit codes
below); they now print figures only, and the sign-off judges the rows `ring_hold` and
`capture_slack_short`.

| fault | command | patched copy | clean copy |
|---|---|---|---|
| r1_latch_transparent | `python3 benches/ring_check.py` | ring_margin_ps -16.3, 'ring: d[n-3] moved inside its window', exit 1 | 43.8 ps, 0 errors, exit 0 |
| r2_wrong_edge | `python3 benches/capture_check.py --corner tt` | capture_slack_ps 3.75 (xc0), demux_ok 0, 'capture slack below 10 ps', exit 1 | 41.4 ps, demux_ok 1, exit 0 |

Those two faults reran the ring and capture rows at every corner in each sign-off (377 and 806 s of wall
in the CI run of commit d5010be). They now run their own tests, which `make test` also runs on the clean
design: the mux-latch's hold test (`benches/mux_hold.py`, benches/mux_hold.sp at tt: the latch holds a 1
and then a 0 while sel, dp and dn move, and passes data again once clk rises) and the capture-edge check
on the demux's netlist (`benches/demux_edges.py`: each decision taken 2 or 3 UI after its sample, a clkb
edge placed at the ck90 edge of its divider). Both ran in `signoff run signoff/unaroll.toml --only faults`
on a clone of commit 272e993, stopped once these two faults had ended:

| fault | command | patched copy | clean copy |
|---|---|---|---|
| r1_latch_transparent | `python3 benches/mux_hold.py --corner tt` | held 1: d down to 0.000 V, held 0: d up to 0.707 V, 'does not hold', exit 1 | 0.700 V and 0.005 V, exit 0 |
| r2_wrong_edge | `python3 benches/demux_edges.py` | xc0 takes d0 on ck90, 1 UI after its sample, 'not 2 or 3 UI after', exit 1 | 7 captures 2 or 3 UI after their sample, exit 0 |

## Round 2 (before the junction geometry)

### Results

All runs use the netlists as they stand (`spice/mux.sp`, `spice/demux.sp`, `spice/clkbuf.sp`), at the
five locked corners. Each corner ran in its own process, at most three processes at once, each ngspice
single-threaded. Run folders are under `build/dev/digital/r3/`. Commands, per corner C:

- `python3 build/dev/digital/r3/measure_corner.py C build/dev/digital/r3/C` (folder `C/`, with
  sub-folders `mux`, `clkbuf`, `flop`, `capture`). This is a scratch caller and is **not committed**.
  - It does `corner = sr.Corner(C); md.measure(corner, sr.prepare(dir, corner))`, as `benches/blocks.py`
    does.
  - Pass-through wrappers on `md.flop_times` and `md.capture` record their full dicts (per-way flop
    times, per-capture slack, mux4_ma). They change nothing that `measure()` computes.
- `python3 benches/capture_check.py --corner C --dir build/dev/digital/r3/cap-C` (pair_wire = 1) gives
  the same figures as the `capture` sub-folder, to the digit.
- `python3 benches/capture_check.py --corner C --at pair_wire=2 --dir build/dev/digital/r3/cap2-C`.
- `python3 benches/unaroll.py deck benches/mux.sp --corner C --at pair_wire=2 --dir build/dev/digital/r3/mux2-C`.

Logs and their checks:

- Every capture_check run exited 0. Every ngspice log was read (`build/dev/digital/r3/extract.py`,
  scratch, not committed). Each reached its end marker, and each reported "gmin stepping completed"
  and no error, failed measure, abort, singular matrix or time-step line.
- The flop bisection overwrites `flop.log` on each of its 9 runs. Only the last is kept, and spicerun
  checked the other 8 as they ran.
- The "Reference value" lines in the logs are ngspice's progress output.

### pair_wire = 1 (`measure_corner.py`, folders `build/dev/digital/r3/C/...`)

| figure | tt | ss_hot | ss_hot_rlo | ss_cold | ff_cold | target |
|---|---|---|---|---|---|---|
| mux_sel_d_ps (mux/) | 20.4 | 26.3 | 26.3 | 23.8 | 17.3 | <= 20 at the slow corners: **missed** |
| mux_sel_db_ps | 25.9 | 34.0 | 34.0 | 30.7 | 21.4 | |
| mux_clk_d_ps | 7.1 | 9.5 | 9.5 | 8.8 | 6.2 | <= 10 at the slow corners: met |
| mux_clk_db_ps | 12.7 | 17.4 | 17.4 | 15.8 | 10.0 | |
| mux_data_d_ps (dp/dn -> d) | 18.0 | 22.8 | 22.8 | 20.5 | 15.5 | |
| mux_data_db_ps | 22.5 | 28.9 | 28.9 | 26.3 | 19.0 | |
| mux_hold_dev_v (mV) | 2.2 | 1.7 | 1.7 | 2.0 | 2.4 | < 0.1 vdd |
| mux_func_ok (force and hold) | 1 | 1 | 1 | 1 | 1 | 1 |
| clkbuf_edge_ps (clkbuf/, phase 0; rise / fall) | 8.3 / 7.5 | 10.9 / 9.3 | 10.9 / 9.3 | 9.7 / 8.2 | 7.2 / 6.8 | <= 15 |
| clkbuf_delay_ps (rise / fall) | 15.3 / 15.2 | 18.5 / 18.2 | 18.5 / 18.2 | 17.1 / 17.2 | 13.6 / 13.5 | |
| clkbuf_ma (one buffer, phase 0's loads) | 0.031 | 0.027 | 0.027 | 0.026 | 0.038 | |
| flop_setup_ps (flop/, worst of the ways) | 18.5 | 24.1 | 24.1 | 22.7 | 15.7 | |
| flop_hold_ps (worst of the ways) | 3.6 | 5.0 | 5.0 | 5.0 | 2.2 | |
| demux_capture_slack_ps (capture/) | 42.5 | 33.3 | 33.3 | 35.6 | 47.7 | >= 10 |
| least capture (all on the hold side) | xh2 | xh2 | xh2 | xh2 | xq6 | |
| demux_ok (3 bytes judged) | 1 | 1 | 1 | 1 | 1 | 1 |
| demux_ma (capture.sp) | 0.073 | 0.062 | 0.062 | 0.061 | 0.074 | 0.4 mW |
| demux power, mW (demux_ma x vdd) | 0.051 | 0.041 | 0.041 | 0.040 | 0.054 | 0.4 mW |
| mux4_ma (four muxes, PRBS7 at 16 Gb/s) | 0.118 | 0.112 | 0.112 | 0.099 | 0.139 | |

Flop times per capture way (setup / hold / clock-to-q, ps, benches/flop.sp). The bisection resolution is
0.7 ps: 7 halvings of a 90 ps bracket.

| way | tt | ss_hot (= ss_hot_rlo) | ss_cold | ff_cold |
|---|---|---|---|---|
| b: on a phase (xc0 xc1 xe1) | 18.5 / -5.5 / 22.9 | 24.1 / -4.8 / 31.3 | 22.7 / -6.3 / 28.9 | 15.7 / -6.3 / 18.3 |
| c: clkb rising (xq6 xq7) | 17.1 / 3.6 / 27.4 | 23.4 / 5.0 / 37.9 | 22.0 / 5.0 / 35.6 | 13.6 / 2.2 / 21.2 |
| d: clkb falling (xh2 xh3) | 15.0 / 2.2 / 25.8 | 19.2 / 4.3 / 36.3 | 17.1 / 4.3 / 32.9 | 12.9 / -0.6 / 20.2 |

Demux timing, read from `capture/capture.txt` over the checked window (750 to 2350 ps), at vdd/2:

| figure | tt | ss_hot (= ss_hot_rlo) | ss_cold | ff_cold |
|---|---|---|---|---|
| clkb after ck90 (ps) | 20.8 to 24.3 | 24.6 to 31.3 | 24.6 to 29.1 | 18.3 to 20.3 |
| clkb 20-80 % edge (ps) | 10.4 to 12.2 | 14.3 to 16.5 | 12.2 to 14.2 | 8.5 to 10.0 |
| q/eq after clkb's rise (ps) | 15.0 to 30.8 | 20.4 to 44.8 | 19.5 to 40.7 | 11.6 to 23.0 |
| q/eq after the ck90 edge that raises clkb (ps) | 36.3 to 51.6 | 45.5 to 69.4 | 44.5 to 65.2 | 30.2 to 41.3 |
| q/eq stable before / after clkb's fall (ps, least) | 221.4 / 262.6 | 210.5 / 264.9 | 212.6 / 266.0 | 227.7 / 260.5 |
| clkw edges in the 2750 ps run (before the fix of failure 12) | 1 | 1 | 1 | 5 (22.0 to 25.6 ps after clkb's fall) |
| clkb -> clkbb lag: benches/flop.sp (rise / fall) | 8.1 / 7.7 | 10.3 / 9.7 | 10.1 / 9.5 | 6.3 / 6.1 |
| clkb -> clkbb lag in the demux (demux.sp deck, below) | 7.0 to 7.6 | 8.9 to 10.2 | 8.6 to 9.4 | 5.4 to 6.3 |

The clkbb lag in the demux comes from `build/dev/digital/r3/dbg-clkw-C`. Those folders ran
`benches/demux.sp` unchanged, with clkbb, clkwb and the two dividers' inner nodes written
(`python3 build/dev/digital/r3/dbg_clkw.py C build/dev/digital/r3/dbg-clkw-C`; scratch, not committed).
They were run at tt, ss_hot, ss_cold and ff_cold.

### pair_wire = 2 (folders `cap2-C` and `mux2-C`)

| figure | tt | ss_hot | ss_hot_rlo | ss_cold | ff_cold |
|---|---|---|---|---|---|
| capture_slack_ps (cap2-C) | 44.3 | 34.8 | 34.8 | 37.9 | 48.9 |
| least capture | xh2 hold | xc0 setup | xc0 setup | xh2 hold | xq6 hold |
| demux_ok; capture_check exit code | 1; 0 | 1; 0 | 1; 0 | 1; 0 | 1; 0 |
| mux4_ma | 0.142 | 0.134 | 0.134 | 0.122 | 0.161 |
| mux_sel_d_ps / db (mux2-C) | 23.3 / 30.7 | 30.9 / 41.7 | 30.9 / 41.7 | 27.9 / 37.7 | 19.3 / 24.7 |
| mux_clk_d_ps / db | 8.6 / 16.3 | 12.2 / 23.1 | 12.2 / 23.1 | 11.1 / 20.9 | 7.3 / 12.4 |
| mux_data_d_ps / db | 20.3 / 26.6 | 26.4 / 35.3 | 26.4 / 35.3 | 23.9 / 32.2 | 17.1 / 21.8 |
| mux_func_ok | 1 | 1 | 1 | 1 | 1 |

ss_hot and ss_hot_rlo differ only in rscale, and these blocks have no resistor, so their figures are
equal. The capture slack is a little larger at pair_wire = 2: the slower decision edges move the first
change after a capture later, and the hold side mostly sets the least slack.

### Power at tt

- The demux draws 0.073 mA (51 uW) on capture.sp, against 0.040 mA for the 360-device design in the
  previous notes. Part of that is the stalled word divider, which fights on every clkb high half: on
  benches/demux.sp at tt the figure is 0.065 mA as the netlist stands and 0.054 mA with the trial fix of
  failure 12. The rest was not separated.
- The four muxes draw 0.118 mA (83 uW) at pair_wire = 1 and 0.142 mA at pair_wire = 2.
- One clock buffer at phase 0's loads draws 0.031 mA (22 uW), about 0.09 mW for four.

### Planted fault R2, on the rework

Commands:
`rsync -a --exclude build --exclude .git /work/main/ build/dev/digital/r3/r2copy/`, then
`patch -p1 < tests/cases/r2_wrong_edge.patch` in the copy, then the copy's
`python3 benches/capture_check.py --corner C --dir build/dev/digital/r3/r2fault-C`. The copy was
deleted afterwards; the run folders remain.

- **tt:** capture_slack_ps = -13.6 (xc0, setup), demux_ok = 0, 'capture slack below 10 ps' and
  'demux bytes wrong', exit 1.
- **ss_hot:** -23.8 (xc0, setup), demux_ok = 0, exit 1.
- The other corners were not run with the fault. `patch --dry-run` shows that both
  `r1_latch_transparent.patch` and `r2_wrong_edge.patch` apply to the netlists as they stand.

### Run cost

Wall time per corner with three processes at once:

| run | time |
|---|---|
| `measure()` | 108 to 115 s (the previous notes: 137 to 200 s) |
| `capture_check.py` | 58 to 63 s |
| `benches/mux.sp` alone | 32 to 41 s |
| `benches/demux.sp` | 25 to 27 s |

### Against the previous notes' figures

The previous notes' figures came from the bench as it then was; its demux load on d has since changed
from an enable pass gate plus a flop input to two 1+1-fin flop inputs. At ss_hot, pair_wire = 1:

| figure | previous (ps) | now (ps) |
|---|---|---|
| sel -> d | 27.1 | 26.3 |
| clk -> d | 11.9 | 9.5 |
| dp -> d | 23.1 | 22.8 |
| sel -> db | 33.5 | 34.0 |
| clk -> db | 9.7 | 17.4 |

## Budgets in round 2: met and not met

- **mux sel -> d <= 20 ps at the slow corners: not met.** The figures are 26.3 ps at ss_hot and at
  ss_hot_rlo (6.3 ps over) and 23.8 ps at ss_cold (3.8 ps over). At tt it is 20.4 ps. At
  pair_wire = 2 it is 30.9 and 27.9 ps.
- **mux latch clk -> d <= 10 ps at the slow corners: met.** The figures are 9.5 ps at ss_hot and
  ss_hot_rlo (0.5 ps under) and 8.8 ps at ss_cold (1.2 ps under).
  - At pair_wire = 2 it is 12.2 ps at ss_hot and ss_hot_rlo and 11.1 ps at ss_cold, over 10 ps. The
    budget holds at the corners, which have pair_wire = 1; pair_wire = 2 is named for the capture slack.
  - sel -> d plus clk -> d is 35.8 ps at ss_hot against the budgets' 20 + 10 = 30 ps.
- **Tap-2 loop share.** The mux's part of the tap-2 loop is dp -> d, with sel already settled: 22.8 ps at
  ss_hot and 20.5 ps at ss_cold, within the budgets' t_mux + t_l = 30 ps. The loop itself was not run here.
- **clkbuf 20-80 % edge <= 15 ps: met** at every corner (7.2 to 10.9 ps), at phase 0's loads. The bench
  stands two default dmx_ff (2+2-fin masters) for the demux's two flops on ck0, whose masters are 1+1
  fins: 8 fins against 6, on the heavy side.
- **Capture slack >= 10 ps at every corner and at pair_wire = 2: met.** The least is 33.3 ps (ss_hot,
  pair_wire = 1).
- **Demux 0.4 mW: met.** The most is 0.054 mW (ff_cold).
- **Byte output valid <= 9.9 UI (the latency edge plan): not met by the demux share.** The edge plan puts
  the byte register's load at 9.5 UI (the ck90 edge 2 UI after b7) and allows 0.4 UI = 25 ps to output.
  - Measured from that ck90 edge to the last q/eq change: 51.6 ps at tt (0.8 UI) and 69.4 ps at ss_hot
    (1.1 UI).
  - This is clkb's own delay (up to 31 ps) plus the byte register's clock to q (up to 45 ps).
  - The edge plan leaves 2.1 UI of margin under the 12 UI limit; the lane's latency_ui covers it (9.43 UI
    at tt in round 3, build/dev/slicer/lane120).

### Why sel -> d is over (from the previous round's analysis, still the structure)

- The load on d is about 2.5 to 3 fF: 1 fF*cscale of wire, the next mux's sel pass gate, four 5-fin tap
  gates (two summers, pairs a and b) and two demux flop inputs.
- With single-rail sel, the path is a pass gate, the mux gate and the driver, with sb in parallel. An
  FO4 is 10 to 12 ps at ss_cold, so 20 ps is at the edge of what three such stages reach.
- The last size steps of the previous sweep gained about 1 ps each, and they load the previous mux's d
  more.
- A selb port (db of the previous slice) would take sb off the path, about 5 ps at ss_cold. That is an
  estimate, not simulated. It needs an interface change in slice.sp, rx.sp and the wire check.
- The previous round's scratch loop check (the slicer's StrongARM into the mux) put sel about 30 ps ahead
  of dp/dn in the lane. It was not re-run with this mux.

## Round 4: held decision nets (design review L5)

A mux-latch holds its decision net d while its phase is low, behind its keeper. The review of the first
lane found d2 and d3 sagging at ss_hot_rlo when a demux flop opened onto them. The flops that take d2 and d3
(H2, H3 on clkb's falling edge, Q6, Q7 on its rising edge) open their masters 4 UI before they capture,
at a clkb edge, and both clkb edges fall while d2 or d3 is held (d2 mid-hold, d3 as its latch closes).
A master that held the other bit keeps it through its own 1-fin rvt keeper until its inverter flips, and
meanwhile draws from d through its pass gate, against the mux's keeper: the ratio fight of failure 12.
d0 and d1 are captured by flops on phases whose masters open while d0 and d1 are driven.

What we measured first, on scratch copies of benches/capture.sp at ss_hot_rlo (`python3 benches/unaroll.py
deck benches/capture.sp --corner ss_hot_rlo`, cells edited by a scratch script, build/dev/scr/cap*, not
committed; commit e893491): the worst move of d2 and d3 from their rails while held (phase below a tenth
of vdd), and the mux's delays at ss_hot (`python3 benches/unaroll.py mux --corner ss_hot`, build/dev/mux-*-ss_hot):

| change | d2 / d3 held (mV) | clk -> d at ss_hot | sel -> d at ss_hot |
|---|---|---|---|
| none: 1-fin lvt keeper (cap-base, mux-base) | 64 / 77 | 8.64 ps | 39.3 ps |
| the four flops fed from ideal copies of d2, d3 (capD) | 24 / 26 | - | - |
| their masters at 1/2-fin inverters (capA) | 62 / 73 | - | - |
| their masters at 1+1-fin pass gates and 1/2-fin inverters (capB) | 64 / 79 | - | - |
| keeper 2 fins lvt (capK2) | 57 / 63 | - | - |
| keeper 3 fins lvt (capK3, mux-k3lvt) | 51 / 54 | 9.36 ps | 40.4 ps |
| keeper 4 fins lvt (capK4, mux-k4) | 46 / 49 | 9.76 ps | 41.0 ps |
| keeper 6 fins lvt (capK6) | 38 / 41 | - | - |
| keeper 4 fins and the smaller masters (capK4s) | 33 / 45 | - | - |
| keeper pmos 4, nmos 3 (mux-kp4n3) | - | 9.39 ps | 41.0 ps |
| keeper pmos 5, nmos 3 (mux-kp5n3) | - | 9.42 ps | 41.6 ps |

d0 and d1 move 16 to 24 mV in every case, at their own clock's edges (the clocked driver's coupling).
The flops are the cause; the keeper is the lever we have. Smaller masters help only behind a strong
keeper, and they would change the flop that benches/flop.sp measures for these captures (2+2-fin pass
gate, 2/3-fin inverter), so they stay. The keeper fights the driver until db flips, so each fin costs
clk -> d; but the timed edge is d's rise, through the local clkb, which only the keeper's nmos fights, so
its pmos comes nearly free (9.36 ps with 3+3 fins, 9.42 with 5+3, 9.76 with 4+4 at ss_hot). With 3+3
fins the lane's d2, held high, still moved 69 mV at tt and 65 at ss_hot (build/dev/f-C, commit d8b03e9),
over and at the row below; the keeper became pmos 5 fins, nmos 3. sel -> d, already over its budget
(signoff/pending), grew by 2.3 ps (41.6 ps at ss_hot).

At the crossed corner ff_cold_rhi_chi (ff, 0 C, 0.735 V, high R and C; doc/crossed-corners.md) d3, held
low, then rose 65.1 mV against the row's 65 (`signoff sim signoff/unaroll.toml lane --corner ff_cold --at
cscale=1.1`, commit aa04b1b with the channel line's breakpoint fix): the fast corners' flops fight hardest.
The keeper's nmos went to 4 fins: 58.3 mV there (d2, held high; d3 56.2 mV), clk -> d 9.79 ps at ss_hot
against 10 and sel -> d 41.59 ps (`python3 benches/unaroll.py mux --corner ss_hot`, build/dev/mux-kn4-C;
`python3 benches/unaroll.py lane --corner ff_cold --at cscale=1.1`, build/dev/lane-kn4-ffc11; both on
commit aa04b1b with the keeper and channel changes that commit 3414c52 made; the CI run of 3414c52 gave
58.26 mV there and 9.786 ps). The row
held_nets_crossed keeps that crossing in the sign-off.

The lane prints the worst move of any held decision net (d0..d3 and their complements, each while its
phase is below a tenth of vdd) from its rail as `held_sag_mv`, and each net's as `held_dK_sag_mv`
(`unaroll_meas held`, meas/README.md); the row held_nets holds it to 65 mV at every corner (its reason
in signoff/unaroll.toml). A 30 ps dip of 65 mV on one held tap gate moves a summer's output by about
6 mV at ss_hot_rlo (0.09 mV a mV, scratch deck build/dev/scr/tapsag.sp: summer_tap.sp's summer with
ideal decisions at full tap code), and the flops' clkb edges coincide with the decisions of slices 1
and 3.

Lanes (`/usr/bin/time -v python3 benches/unaroll.py lane --corner C --dir build/dev/g-C`, commit 73f83e4;
before: build/dev/base-ss_hot_rlo, commit e893491 with the lane saving the decision nets' complements,
figures by `unaroll_meas held` on its waveforms):

| figure | ss_hot_rlo before (base-ss_hot_rlo) | tt | ss_hot | ss_hot_rlo | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| held_sag_mv | 81.8 | 59.0 | 53.8 | 53.8 | 53.1 | 62.3 |
| d2 (held_d2_sag_mv) | 81.8 | 56.2 | 53.7 | 53.7 | 50.7 | 60.9 |
| d3 | 79.9 | 59.0 | 53.8 | 53.8 | 53.1 | 62.3 |
| d0 | 25.1 | 20.7 | 18.2 | 17.9 | 19.3 | 23.5 |
| capture_slack_ps | 36.8 | 58.3 | 35.8 | 35.5 | 44.4 | 71.6 |
| tap2_loop_ps | 80.6 | 66.7 | 85.5 | 83.7 | 79.1 | 61.9 |
| eye_inner_mv | 226.4 | 322.4 | 289.2 | 225.7 | 363.9 | 335.0 |
| bit_errors | 0 | 0 | 0 | 0 | 0 | 0 |

The lanes took 596 to 720 CPU-s each (user time, a shared machine), and the one before at ss_hot_rlo
764 s: the keeper's extra fins cost nothing we can see. d0 and d1 move 18 to 24 mV, at their own
clock's edges.

Capture and ring benches at ss_hot on the final keeper (commit 73f83e4; `python3 benches/capture_check.py
--corner ss_hot --dir build/dev/capture-g-ss_hot`, `python3 benches/ring_check.py --corner ss_hot --dir
build/dev/ring-g-ss_hot`): capture_slack_ps 20.39 (22.63 before, Lane and benches item 28 of
doc/design-notes.md; 21.52 with the 3+3-fin keeper, build/dev/capture-new-ss_hot), demux_ok 1;
ring_margin_ps 46.13 (44.38 before), ring_errors 0. Not run: the capture bench at pair_wire = 2, and
both at the other corners. The mux bench (`python3 benches/unaroll.py mux --corner C --dir
build/dev/mux-g-C`): clk -> d 9.42 ps at ss_hot and ss_hot_rlo, 9.07 at ss_cold (budget 10; 8.64, 8.64
and 8.19 before); sel -> d 41.6, 41.6 and 37.3 ps (39.3, 39.3 and 35.2 before, over its 20 ps budget).
The blocks bench at ss_hot_rlo (build/dev/blocks-g-ss_hot_rlo) gives summer_tap_settle_ps 20.46 (18.63
before, build/dev/blocks-base-ss_hot_rlo on commit e893491; budget 23): the keeper slows the tap step.

## Design failures (what failed, its cause, its fix)

1. **Mux, first structure: too slow.**
   - What failed: an AOI22 mux, a pass-gate latch, an inverter driver and db two stages further, all lvt.
     It gave sel -> d 43 ps, sel -> db 53 ps and clk -> d 33 ps at ss_cold, on the bench's first version.
   - Cause: five stages on sel -> d.
   - Fix: the output stage is the clocked latch (clk -> d is one stage). A pass-gate mux on inverted
     data lets both senses of a sel change start at s. The timed path is slvt.
2. **Operating point: not-a-number with rvt at ss_cold (first round).**
   - What failed: the operating point at ss_cold, when the mux's force inverter, clkb inverter and
     keepers were rvt.
   - Cause: not found in the model. The same circuit in lvt converged.
   - Fix then: lvt.
   - Now: the demux's dmx_lat keepers are rvt (1 fin). Every run at ss_cold here (mux, clkbuf, 9 flop
     runs, capture at both pair_wire values, demux.sp) reached its operating point. The cause is still
     unknown, so an rvt device added elsewhere should be tried at ss_cold first.
3. **Keeper fights (mux and latch).**
   - a. **Mux, first round.** An unclocked cross-coupled keeper on two latch nodes gave sel -> d 41 ps.
     - Cause: the keeper was about as strong as the write.
     - Fix then: clocked keepers (36 devices).
     - The rework's keeper is unclocked again, but it is a single 1-fin lvt inverter against the
       13/18-fin driver; the netlist's comment puts its cost at 0.5 to 1 ps.
   - b. **dmx_lat, 1-fin lvt keeper against a 1+1-fin lvt pass gate.** The write stalled half way
     (spice/demux.sp header).
     - Cause: the write path was barely stronger than the keeper.
     - Fix: an rvt keeper and slvt pass gates.
   - c. **dmx_lat, 1+1-fin slvt pass gates against the rvt keeper.** Clock to q was 51 to 63 ps at the
     slow corners (spice/demux.sp header).
     - Cause: the write path was still weak against the keeper.
     - Fix: 2+2 fins on every latch except the input flops' masters (1+1, `wgm=1`). Measured here
       (benches/flop.sp, with 1+1 masters): clock to q 28.9 to 37.9 ps at the slow corners.
4. **Latch with an nmos write pass and a pmos hold pass: singular operating point** (spice/demux.sp
   header).
   - What failed: the lane's source stepping, on the demux alone.
   - Cause: a node that is written or held through a single device ends where that device stops
     conducting.
   - Fix: a CMOS pass gate writes and an inverter holds, so every node is driven at DC in either clock
     state.
5. **Demux, first round: dynamic C2MOS flops broke the operating point.**
   - What failed: not-a-number at tt, also for a two-flop chain alone. It converged only with
     `.option rshunt=1e9`.
   - Cause: floating dynamic nodes.
   - Fix: static latches (now dmx_lat).
6. **First round: H0 and E0 missed their enable at ss_cold.**
   - What failed: with clkb as the enable of flops on ck180, q0 and eq0 were wrong.
   - Cause: clkb changed only about 30 ps before the ck180 edges.
   - Fix then: en180, clkbb retimed on ck0.
   - Now: no enables at all. H0, H1 and E0 take C0, C1 and E1 on clkb's falling edge.
7. **'singular matrix' in the flop bench's operating point at ss_cold.**
   - Cause: each closed static latch is a loop with three DC solutions, and a plain Newton start from
     0 V can cross the metastable one.
   - Fix: `.option noopiter` in every digital bench, so the operating point goes straight to gmin
     stepping. Every log here shows gmin stepping completed.
8. **The capture bench did not catch the planted wrong edge.**
   - Cause: the second hypothesis was a second PRBS, and the seed never moved d0 early in the checked
     window.
   - Fix: the speculative pair always disagrees. Seed 0110101 gives each slice at least three early moves
     (d changing as its latch opens).
9. **The first example bug (d0 on ck0) is not a failing edge.**
   - What was found (first round): capturing d0 on ck0 gave 12.8 ps of hold slack at tt and correct
     bytes.
   - Cause: ck0 opens d0's own mux-latch, so d0 holds for clk -> d.
   - Fix: the planted fault captures d0 on ck90, one UI after its sample: -13.6 ps at tt and -23.8 ps
     at ss_hot on the rework.
10. **The capture parser missed the byte register.**
    - Cause: instance parameters (`wqn=`, `wgm=`) after the cell name.
    - Fix: `meas_digital.captures` drops name=value tokens. The rework has such parameters on most
      instances, and all seven captures are found.
11. **The flop bench's clkbb load.**
    - What failed: the first estimate (2.9 fF) gave a lag larger than the demux's.
    - Fix: 1.8 fF*cscale now, next to a plain 5/7-fin inverter.
    - Measured here, on clkb's rise (way c) the bench's lag is at or above the demux's at every corner
      run, but only just at ss_hot: 10.3 ps against 10.2 ps.
    - On clkb's fall (way d) the bench's lag is up to 0.2 ps below the demux's: 9.7 against 9.9 ps at
      ss_hot, and 6.1 against 6.3 ps at ff_cold. A longer lag lengthens the hold, so way d's hold time
      is that much optimistic; the least slack of a way-d capture is 33 ps.
12. **Rework: the word clock clkw did not toggle.**
    - What failed: clkw made its first edge, from the operating point's state, and then stayed low, on
      both capture.sp and demux.sp, at tt, ss_hot, ss_hot_rlo and ss_cold (one edge in 2750 ps); at
      ff_cold it toggled, 22 to 26 ps after each fall of clkb. The node waveforms are in
      `build/dev/digital/r3/dbg-clkw-tt/dbg.txt`.
    - Why no bench caught it: `byte_check` read only q and eq at clkb's falls; nothing checked clkw.
    - Cause: the same ratio fight as 3b. clkwb came from a 1-fin lvt inverter (`Nwn`/`Nwp`); its pmos
      must raise the xdivw master's x through the pass gate against that latch's 1-fin rvt keeper nmos.
      At tt, while clkb is high, clkwb sagged to 0.34 to 0.40 V and x rose only to about 0.3 V.
    - Fix: `Nwp` has 2 fins (spice/demux.sp). A trial on a scratch copy (folders
      `build/dev/digital/r3/dbg-clkw-wp2-C`) showed clkw toggling on every fall of clkb at tt, ss_hot,
      ss_cold and ff_cold, 29 to 31, 38 to 43, 38 to 39 and 22 to 26 ps after it. `byte_check`
      (benches/meas_digital.py) now also requires clkw to toggle on every falling edge of clkb it reads,
      so demux_ok and the capture check fail without it (the capture check at tt on the 1-fin netlist:
      "demux bytes wrong", a dev run); the lane fails with "clkw does not toggle".
      With the fix, `capture_check.py` gave demux_ok = 1 at tt, ss_hot, ss_cold and ff_cold
      (dev runs); the currents in the tables above were measured
      before the fix, with the stalled divider (demux_ma 0.061 mA at tt after it, dev runs of the capture check with the cell and with
      its twin).
13. **Held decision nets sagged when a demux flop opened onto them** (design review L5).
    - What failed: at ss_hot_rlo d2 and d3 moved up to 82 and 80 mV from their rails for about 30 ps
      while held (the lane on commit e893491; the review saw 0.545 V on an earlier netlist).
    - Cause: the flops that take d2 and d3 open their masters at clkb's edges, while d2 and d3 are held;
      a master holding the other bit keeps it through its keeper and draws from d through its pass gate
      against the mux's 1-fin keeper (the ratio fight of failure 12).
    - Fix: the mux's keeper at pmos 5 fins, nmos 3 (round 4): held_sag_mv in the lane at every corner,
      row held_nets. At the crossed corner ff_cold_rhi_chi d3 then rose 65.1 mV; the nmos went to 4 fins
      (58.3 mV there), row held_nets_crossed.

## Interfaces with the other blocks

- **Slicer.** The mux's dp/dn input is a 5/5-fin slvt inverter.
- **Clock loads per phase:**
  - the mux's clk is 27 fins: the 10/4-fin clkb inverter and the 13-fin clocked nmos;
  - the demux puts two flops on each phase: ck0 and ck180 carry xc0 and xe1, ck90 and ck270 carry xc1
    and xdivb;
  - each flop pin is one master pass device (1 fin; 2 for xdivb) and one slave pass device (2 fins).
- **Demux capture edges.**
  - d0 and e are captured on ck180 and d1 on ck270.
  - d2 and d3 are captured on clkb's falling edge (xh2, xh3) and on its rising edge (xq6, xq7).
  - `meas_digital.captures` reads these from the netlist, and the lane uses them through
    `lane_captures`.
- **Demux outputs.** They carry 0.15 fF*cscale inside the demux, since rx.sp gives them no wire. The
  benches load each with 1 fF*cscale.
- **Logic handover (doc/training.md).** q and eq are stable at least 210.5 ps before and 260.5 ps after
  clkb's fall on capture.sp (no flop time subtracted). clkw toggles on clkb's falling edge, mid-window
  (failure 12 and its fix).
- **R1 planted fault.** `tests/cases/r1_latch_transparent.patch` ties the clocked pair of the d driver
  (Nd2p, Nd2n) to vss and vdd.

## Not done

- The whole lane, the blocks bench as a whole (`benches/unaroll.py blocks`), the ring bench
  (`benches/ring_check.py`, R1) and its planted fault were not run.
- The tap-2 loop with the StrongARM into this mux was not re-run.
- Runs not made:
  - `benches/demux.sp` through `meas_digital.demux_check` (its byte check). It ran only as the dbg deck,
    for the clkw waveforms and demux_ma.
  - R2's planted fault at ss_hot_rlo, ss_cold and ff_cold.
  - Mismatch on the ratio-sized latches (the 1-fin keeper fights of failures 3 and 12). This is where a
    stalled write is most likely.
- Failure 12 (clkw) is fixed in spice/demux.sp; the tables above were measured before the fix, and
  only the capture check was re-run after it (tt, ss_hot, ss_cold, ff_cold).
- latency_ui, handover_slack_ps and energy come from the lane and were not run.
- Nothing here is verified beyond the runs named above.
- The mux and capture benches loaded d and db with 4-fin tap gates while the summer's tap pairs have
  5 fins; the benches now have 5 (capture.sp one 20-fin device). The tables above were measured with
  4-fin loads; the sign-off run gives the figures with 5-fin loads (rows budget_mux_sel,
  budget_mux_latch, capture_slack_short).
