# Design notes: digital blocks (mux-latch, 4:8 demux, clock buffers)

Helper "digital". Blocks: `spice/mux.sp`, `spice/demux.sp`, `spice/clkbuf.sp`; twins in `spice/behav/`;
benches `benches/mux.sp`, `clkbuf.sp`, `flop.sp`, `capture.sp`, `demux.sp`; `benches/meas_digital.py`;
`benches/capture_check.py`; the planted fault `tests/faults/r2_wrong_edge.patch`.

## What each block is

- **mux** (36 devices): the force select on sel is a pass gate (frc static). sb is an inverter. Inverters on
  dp and dn feed a pass-gate 2:1 mux. The output drivers are clocked (C2MOS) and are the latch: transparent
  while clk is high. Clocked keepers hold d and db from each other while clk is low. The timed path is slvt;
  the force logic and the keepers are lvt.
- **clkbuf** (4 devices): two slvt inverters, 3/5 then 12/18 fins.
- **demux** (21 static flops, 360 devices, lvt): the lead's edge plan, with two changes.
  - H0 and E0 (the enable flops on ck180) take en180 as their enable: clkbb retimed on ck0. H1 and H2 keep
    clkb (see failure 6).
  - The byte register's output stages are 2/4 fins, because they drive the logic's inputs.

  Other points:
  - clkw toggles on clkb's falling edge. The logic samples q and eq on clkb's falling edge.
  - The 4 GHz flops take their complement clock from the opposite phase.
  - The clkb flops share one clkbb inverter.
  - The dividers have no reset. Their state at power-up fixes the byte boundary. No .ic is needed: the
    operating point puts each divider in one of its states.

## Results (every figure from the runs named; nothing left out)

pair_wire = 1. Command, per corner C:
`python3 build/dev/digital/scratch/try.py measure C build/dev/digital/final/m_C`. That script is a
4-line caller of `meas_digital.measure(corner, run_dir)` and is not committed. The same figures come from the
blocks bench. Runs: `benches/mux.sp`, `benches/clkbuf.sp`, `benches/flop.sp` (9 bisection runs) and
`benches/capture.sp`.

| figure | tt | ss_hot | ss_hot_rlo | ss_cold | ff_cold | target |
|---|---|---|---|---|---|---|
| mux_sel_d_ps (d) | 20.8 | 27.1 | 27.1 | 24.6 | 17.4 | <= 20 at slow: **unmet** |
| mux_sel_db_ps | 25.9 | 33.5 | 33.5 | 30.5 | 21.8 | (db) |
| mux_clk_d_ps (d) | 8.9 | 11.9 | 11.9 | 11.0 | 7.2 | <= 10 at slow: **unmet** |
| mux_clk_db_ps | 7.4 | 9.7 | 9.7 | 9.1 | 5.9 | |
| mux_data_d_ps (dp/dn -> d) | 18.1 | 23.1 | 23.1 | 21.0 | 15.5 | plan: t_mux + t_l <= 30 |
| mux_func_ok (force, hold) | 1 | 1 | 1 | 1 | 1 | 1 |
| clkbuf_edge_ps (phase 0) | 8.9 | 11.8 | 11.8 | 10.0 | 7.6 | <= 15 |
| clkbuf_delay_ps | 15.6 | 19.0 | 19.0 | 17.5 | 13.7 | |
| flop_setup_ps (worst way) | 17.1 | 24.8 | 24.8 | 22.0 | 13.6 | |
| flop_hold_ps (worst way) | 4.3 | 7.1 | 7.1 | 6.4 | 3.6 | |
| demux_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| demux_ma | 0.040 | 0.040 | 0.040 | 0.037 | 0.044 | 0.4 mW = 0.57 mA |
| capture slack (capture.sp) | 38.5 | 28.9 | 28.9 | 31.3 | 43.3 | >= 10 |

pair_wire = 2. Commands, per corner C:
- `python3 benches/capture_check.py --corner C --at pair_wire=2 --dir build/dev/digital/final/cc2_C`, which
  exits 0 at every corner;
- `python3 benches/unaroll.py deck benches/mux.sp --corner C --at pair_wire=2 --dir build/dev/digital/final/mux2_C`.

| figure | tt | ss_hot | ss_hot_rlo | ss_cold | ff_cold |
|---|---|---|---|---|---|
| capture_slack_ps | 40.5 | 31.6 | 31.6 | 33.8 | 44.8 |
| worst capture | xq6 (d2 -> byte register, hold) at every corner | | | | |
| demux_ok | 1 | 1 | 1 | 1 | 1 |
| en180 to ck180 edge, least | 106 | 100 | 100 | 101 | 110 |
| mux4_ma (four muxes, PRBS7 at 16 Gb/s) | 0.142 | 0.131 | 0.131 | 0.122 | 0.160 |
| mux_sel_d_ps / db | 24.9 / 30.6 | 33.5 / 40.7 | 33.5 / 40.7 | 30.4 / 37.2 | 20.2 / 25.0 |
| mux_clk_d_ps | 11.3 | 15.4 | 15.4 | 14.1 | 8.7 |
| mux_data_d_ps | 21.3 | 28.0 | 28.0 | 25.4 | 17.6 |

The capture slack is larger at pair_wire = 2: the slower decision edges move the first change after a
capture later, and the hold side sets the least slack. ss_hot and ss_hot_rlo are equal because these blocks
have no resistor.

Power at tt:
- the demux draws 0.040 mA, which is 28 uW;
- the four muxes draw 0.142 mA, which is 0.10 mW;
- one clock buffer at phase 0's loads draws 0.033 mA (benches/clkbuf.sp, clkbuf_ma), so four draw about
  0.09 mW.

Loop check, scratch only: `build/dev/digital/scratch/sa_mux.sp` (not committed) puts the slicer's
StrongARM with a 10 mV input into the mux.
- At pair_wire = 1: clk 50 % to d 50 % is 41 / 46 ps at ss_hot and 38 / 43 ps at ss_cold.
- At pair_wire = 2: it is 50 / 57 ps at ss_hot and 46 / 53 ps at ss_cold.
- With the summer's 23 ps, the tap-2 loop is 69 ps (80 ps at pair_wire = 2) of its 125 ps.

Planted fault (design review R2), run at tt:
- Clean project: `python3 benches/capture_check.py --corner tt` gives capture_slack_ps = 38.5 and
  demux_ok = 1, exit 0.
- Copy (`rsync -a --exclude build --exclude .git /work/main/ /tmp/digital-copy/`, then
  `patch -p1 < tests/faults/r2_wrong_edge.patch`, then the same command): capture_slack_ps = -12.7 (xh0,
  setup), demux_ok = 0, 'capture slack below 10 ps' and 'demux bytes wrong', exit 1.

Run cost per corner: measure() takes 137 s at tt and up to 200 s at ss_cold. Of that, capture.sp takes
50 to 90 s and the flop bisection 25 to 40 s.

Behavioural twins were compared with the cell benches at tt:
- mux twin on `benches/mux.sp` (tt, ss_cold, ff_cold): sel -> d 19.0, data -> d 19.0, clk -> d 8.5 ps,
  db + 4.8 ps.
- clkbuf twin on `benches/clkbuf.sp`: edge 8.8 ps, delay 15.7 ps.
- demux twin on `benches/demux.sp`: correct bytes; clkb 26.3 ps after ck90, clkw 28.5 ps after clkb's fall.

The tool was `build/dev/digital/scratch/tbm.sh`, which swaps the twin into the run's cells.spice; it is not
committed. The twins have no corners and draw no supply current.

## Not done

- I did not run the whole lane or the blocks bench (`benches/unaroll.py blocks`) as a whole.
- Nothing here is 'verified' beyond the runs listed above.

## Design failures (what failed, its cause, its fix)

1. **Mux, first structure: too slow.**
   - What failed: the first structure (AOI22 mux, pass-gate latch, inverter driver, db through two more
     stages; lvt) gave sel -> d 43 ps, sel -> db 53 ps and clk -> d 33 ps at ss_cold. That was on the
     bench's first version, with sel's buffer sense only and lighter tap loads.
   - Cause: five stages on sel -> d, and db two stages behind d.
   - Fix: the output stage itself is the clocked latch, so clk -> d is one stage. A pass-gate mux on
     inverted data lets both senses of a sel change start at s. The timed path is slvt. Result: 24.6 /
     11.0 ps at ss_cold.
2. **Operating point: NaN with rvt at ss_cold.**
   - What failed: the operating point failed at ss_cold (not-a-number from the model, all stepping
     failed). At that time the mux's force inverter, clkb inverter and keepers were rvt.
   - Cause: not found in the model. The same circuit with those devices in lvt converges.
   - Fix: my blocks use no rvt. Note that `spice/ctle.sp` uses rvt.
3. **Mux: a balanced d/db attempt fought itself.**
   - What failed: a non-clocked cross-coupled keeper on two latch nodes gave sel -> d 41 ps.
   - Cause: the keeper fights every write.
   - Fix: clocked keepers, off while the drivers write.
4. **Demux: dynamic C2MOS flops broke the operating point.**
   - What failed: with dynamic C2MOS flops (10 devices each), the operating point failed at tt, the corner
     tried (not-a-number). It also failed for a two-flop chain alone. It converged only with
     `.option rshunt=1e9`.
   - Cause: floating dynamic nodes.
   - Fix: static master-slave flops (pass gate and clocked keeper, 16 devices). The cost is 360 devices
     instead of about 250.
5. **clkb never toggled.**
   - Cause: the divider flop inverts, and I fed it with !q.
   - Fix: d = q for dmx_div.
6. **H0 and E0 missed their enable at ss_cold.**
   - What failed: with clkb as their enable, q0 and eq0 were wrong at ss_cold (benches/demux.sp).
   - Cause: clkb changes 62.5 ps - 33 ps (its own delay from ck90) = 30 ps before the ck180 edges, less
     than the enable path needs.
   - Fix: en180, which is clkbb retimed on ck0. It changes 100 to 110 ps away from every ck180 edge.
7. **'singular matrix' failed the flop bench at ss_cold.**
   - What failed: the warning appeared in the operating point of benches/flop.sp at ss_cold. gmin stepping
     then succeeded, but spicerun counts the warning as a failure.
   - Cause: each closed static latch is a loop with three DC solutions, and a plain Newton start from 0 V
     can cross the metastable one.
   - Fix: `.option noopiter` in my benches, so the operating point goes straight to gmin stepping.
   - For the lead: the lane's operating point can meet the same warning (the demux, the mux keepers, the SR
     latches). The summer benches already use noopiter.
8. **The capture bench did not catch the planted bug.**
   - What failed: with the first stimulus, a wrong-edge capture passed the bench (slack 38 ps, correct
     bytes).
   - Cause: the other hypothesis was a second PRBS, and the lane's seed never moved d0 early in the checked
     window.
   - Fix: the speculative pair always disagrees. The seed is 0110101, which gives each slice at least three
     early moves (d changing as its latch opens) in the checked bits.
9. **The brief's example bug (d0 on ck0) is not a failing edge in this design.**
   - What was found: capturing d0 on ck0 gave 12.8 ps of hold slack at tt and correct bytes.
   - Cause: ck0 is the edge that opens d0's own mux-latch. d0 holds for clk -> d (7 ps), and the flop's hold
     is -5.5 ps.
   - Fix: the planted bug captures d0 on ck90 instead, one UI after its sample. It gives -12.7 ps of setup
     slack and wrong bytes.
10. **The capture parser missed the byte register.**
    - What failed: meas_digital.captures skipped xq6 and xq7.
    - Cause: their instance parameters (wqn=, wqp=) come after the cell name, so the last token was not the
      cell.
    - Fix: name=value tokens are dropped before parsing.
11. **The flop bench's clkbb load was too large.**
    - What failed: its first estimate (2.9 fF from 52 gate fins) gave a clkb -> clkbb lag of 14 ps. The
      demux has 9 to 11 ps.
    - Fix: 2.0 fF, which gives 11 to 12 ps and stays on the safe side for hold.

## Unmet, and why

- **mux sel -> d <= 20 ps and clk -> d <= 10 ps at the slow corners.**
  - Measured: 24.6 to 27.1 ps and 11.0 to 11.9 ps (33.5 and 15.4 ps at pair_wire = 2), for d alone; db is
    5 to 6 ps later on sel.
  - The load on d is about 2.5 fF: 1.1 fF of wire, the next mux's sel, four 4-fin tap gates (the summer
    has pairs a and b in two summers, not the two gates the brief assumed) and a demux input.
  - With single-rail sel, at least two stages must drive that load. An FO4 is 10 to 12 ps at ss_cold
    (slvt/lvt), so 20 ps is at the edge of what is possible. The last size steps of the sweep gained about
    1 ps each, and they load the previous mux's d more.
  - In the lane, sel arrives about 30 ps before dp/dn. The data path (dp -> d, 21 to 23 ps) and the loop
    check above are within the plan's 30 ps and 125 ps budgets.
  - A selb port (db of the previous slice) would take the sb inverter (about 5 ps at ss_cold) off the
    path. That is an estimate, not simulated. It needs an interface change in slice.sp, rx.sp and
    wirecheck. I did not make it.

## For the lead and the other helpers

- **Slicer:** the mux's dp/dn input is a 5+5-fin slvt inverter, about 0.5 fF. `spice/strongarm.sp`
  assumes an AOI22 input of 2+2 lvt fins. A 3-fin inverter made the combined clk -> d 2 to 4 ps slower,
  so I kept 5.
- **Clock load:** the mux's clk input is a 6-fin clkb inverter, two 8-fin clocked nmos and two keeper
  gates: about 30 fins.
- **Demux capture edges (lane.py):** the lane's capture list has d3 on ck90. The demux captures d3 on
  clkb's falling edge (xh3) and on clkb's rising edge (xq7), and d2 on clkb's rising edge (xq6).
  `meas_digital.lane_captures(netlist_text, column)` reads the real edges from the netlist, so a
  wrong-edge fault shows in the lane too. `flop_times()` returns the worst setup and hold over the four
  capture ways ('setup', 'hold') and each way's own values.
- **Demux outputs:** they carry 0.15 fF*cscale inside the demux, because rx.sp gives them no wire. The
  benches load each output with 1 fF*cscale, standing for the logic's input and its route.
- **Run cost:** the demux has 360 BSIM-CMG instances at about 10 us per evaluation. A 5 ns demux run took
  80 s at tt. In the lane it is about a fifth of the devices.
- **Figures printed by mux.sp:** its `meas ... find` results (f1..f4) and the intermediate meas lines are
  printed as 'name = value' and reach the runner's figures. meas_digital keeps only the mux_* figures.
- **R1 planted fault (the ring bench, benches/ring.py):** to hold this mux-latch transparent, tie its
  clock to vdd inside spice/mux.sp. Concretely, connect the gates of Nd2n, Nb2n, Nk1q, Nk2q, Nckn and Nckp to vdd
  instead of clk; the drivers then stay on and the keepers off.
