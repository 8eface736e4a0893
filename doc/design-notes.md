# Design notes

Each design failure met while building the lane: what failed, its cause, its fix. The first part is the
lane and its benches; then one part a block, condensed from the block notes in `doc/notes/<block>.md`,
which keep the full figures, commands and sizing reasons. A figure here names the run that made it.

## Lane and benches

1. **The device table we started from was wrong.** It gave nmos_rvt, 1 fin, Vds 0.35 V as 30, 58,
   86, 110 uA at Vgs 0.4 to 0.7 V. Cause: the deck that produced it printed `-i(vd) -i(vd2) -i(vd3)`,
   which ngspice reads as one expression, the sum of the rvt, lvt and slvt devices' currents. Measured alone (tt, 25 C): rvt 4.4 / 12.7 / 22.4 /
   31.4 uA, lvt 10.0 / 19.7 / 29.3 / 37.3, slvt 16.0 / 25.8 / 34.6 / 41.5. Fix: every block was sized
   from its own DC sweeps; no block kept a size from the table.
2. **The whole rx found no operating point, and its "transient op" gave nonsense.** Every node of rx sat
   at -0.2 to -0.6 V with vdd at 0.7 V, and the supply carried no current. Cause: ngspice 45 connects a
   subcircuit's ports wrongly past the 100th, without a warning (a 101-port test subcircuit with a resistor
   between its last two ports drew no current; 100 ports were right); rx had 116 ports, so vdd and vss
   never reached its blocks. Fix: the static codes are global nets `cd_<code>` (spice/rx.sp), and rx has
   20 ports.
3. **No operating point with all four phases low.** The demux's flops take their complement clock from the
   opposite phase; with every phase low both latches of each divider are open and the toggle loop has no
   DC solution (gmin and source stepping failed, 90 s). Fix: every rx-level bench starts in the stopped
   state ck0, ck90 low and ck180, ck270 high (benches/rxdeck.py), where source stepping finds the point,
   and each phase joins its periodic waveform when that waveform first reaches its stopped level.
4. **gmin stepping fails on the whole rx and costs a minute.** Cause: the many latches and the four
   mux-latches in a ring give Newton no clean path from zero. Fix: rx-level decks skip it
   (`optran 1 0 1 100n 10u 0`, straight to source stepping): the rx AC run fell from 80 s to 16 s.
   The runner accepts a stepping failure only when a later stepping method reports it completed.
5. **The transistor pulse run cost too much and failed at its stop time.** One bit through channel and rx
   took 210 s for 3.5 ns at a 1 ps step and ended with "timestep too small" at 3.5 ns; with a 3 or 5 ps
   step it failed at 40 ps on the channel's T line. Fix: the pulse at each summer output comes from one
   AC run of driver, channel and rx per CTLE code (2,000 points to 100 GHz), times the spectrum of the
   driver's bit, by inverse FFT (the same method the channel's pulse check uses): 25 s a code.
6. **The lane costs 70 CPU-s a simulated ns.** A 560-bit run at tt took 46 minutes (build/dev run
   `lane560a`). Cause: 83 % of the time is loading the matrix, about 20 us per BSIM-CMG device and Newton
   iteration, and the lane had about 1,800 devices, 585 of them in static DACs; a static device costs as
   much as a switching one. A 3 ps step cap instead of 2 ps saved 20 %; a looser reltol (2e-3) made the
   run six times slower. Fix: the blocks were reworked for fewer devices (below); the step cap is 2 ps
   (the slicer's trip points need 1 ps, and are measured in their own benches).
7. **The error slicer hardly switched in the lane.** With its threshold at the pulse's cursor (230 mV at
   tt), e was 1 for 4 of 144 samples and the capture slack of e could not be judged (unaroll_meas failed,
   rightly). Cause: the first summer compressed the largest levels (gain 0.85 at +-250 mV; the
   reworked summer has 0.95, `summer_lin250` at tt), so the data level sat below the linear cursor. Fix: the untrained lane puts the error threshold at half the cursor, so e
   switches with the data; the trained threshold comes from training, not built yet.
8. **The ring bench found a singular matrix.** Its tap loads were nmos gates with drain, source and bulk
   grounded. Fix: 0.4 fF capacitors on d and db, the two tap gates' load.
9. **StrongARM kickback on the summer output.** The lane's eye plot (doc/plots/eye_tt.png, tt lane of the
   sign-off run of commit 9fe98fb; since replaced by lane_eye_tt.png, which shows the same dip) shows a 30 to
   50 mV dip on each summer output within 3 ps of the clock edge, settled 15 ps later. The inner eye is taken
   at the StrongARM's measured aperture (0.4 ps after the clock at tt), as doc/architecture.md defines it, so the figure
   includes the dip, and since item 14 it is the worst over +-2 ps around that instant. Open: a larger summer
   output capacitance or a kickback-cancelling pair would shrink it; not done.

10. **The rx-level operating point failed at three corners in the first whole sign-off run.** The pulse
    deck (AC per CTLE code) at ss_cold (code 7 only), ss_hot_rlo and ff_cold, and the rx AC of the
    blocks bench at ff_cold, ended with "source stepping failed", then "Transient op failed, timestep
    too small"; three lanes gave no figure (run of `.ci/run` on commit 2698153, 45 min wall,
    197 CPU-min). Cause: the receiver's latches give it many DC solutions, and source stepping from
    zero meets their bifurcations (a balanced latch sits on its metastable branch until the supply is
    high enough); which homotopy passes depends on the corner and the codes. The fallback, ngspice's
    transient op, cannot pass the channel's T line, and where it did pass (a test with other settings at
    ff_cold) it returned the state after a short transient from zero, not a DC solution: rx_peak_db
    14.9 dB against 11.3 dB from the DC solution. Fix: (a) every rx-level deck carries `.nodeset`
    starting guesses that put each latch in one state (`rxdeck.nodesets`: SR latches, the evaluating
    StrongARMs' regenerative nodes, mux outputs, the demux's flops and output latches); (b) the runner
    tries three homotopies in turn (`spicerun.OPTRAN`: Newton from the guesses then source stepping;
    Newton, gmin stepping, then source stepping; source stepping alone), none with a transient op, and
    a log that shows a transient op is a failed run; (c) each pulse deck writes its operating point, a
    code that fails (a) and (b) is run again from the whole operating point of the nearest code that
    passed (only the CTLE's switches differ), and the lane starts from the operating point of its own
    code's pulse deck. Without (a), the ff_cold pulse of code 0 failed all three methods
    (a dev run of the pulse deck at ff_cold); with (a) and (b), code 2 at ss_cold still failed all three
    (a dev run at ss_cold), which (c) is for. Cost, knowingly paid: each pulse deck solves
    its operating point twice (`op`, to write it, then again inside `ac`, which keeps no solution from
    before), some 10 to 40 CPU-s a code.
11. **The sign-off run of commit 83bdb3c gave every lane "no value" although each lane had printed its
    figures.** Cause: when the runner moved to the next operating-point method it printed the abandoned
    run's ngspice error lines on stderr, and signoff takes a failure printed by a command as the run's
    failure. Fix: the runner says only which method it leaves and which serves, and keeps the abandoned
    run's log as NAME.opK.log; the run that serves is judged in full as before.
12. **A timed-out ngspice run left no log.** Cause: the runner wrote the log only after ngspice ended.
    Fix: on a time-out it writes what ngspice had printed.

13. **CI time (design review R11).** The whole `.ci/run` (install, make test, `signoff run` with its
    three planted faults, the pending list) on a clean clone of commit 9fe98fb, with an empty HOME, on
    this machine's 8 cores: 30.8 min wall, 176 CPU-minutes (the shell's own count, printed at the end of
    the run), against the budget of 200 CPU-minutes (doc/architecture.md, Compute). signoff ran the benches side by side; the
    seven lane runs (five corners, two in the wire-load study) took most of it, about 20 to 30 CPU-min
    each against a budget of 12. The two runs before it used 197 CPU-min (commit 2698153, three lanes
    stopped early at the operating point) and 211 CPU-min (commit 83bdb3c, figures complete, rejected
    for the runner's wording, item 11). Two later runs of the same code: 173 CPU-min (commit 95d977f)
    and 217 CPU-min (commit 1ff1b98, 30 to 40 min wall on cores shared with other work), so the budget
    is not reliably met; the lane's cost is the lever. On 2 cores the same work would take about 90 to
    110 minutes.

14. **The eye was read at the wrong instant.** Every slice was read at ck0's buffered edge plus n UI, and
    lane.py took that edge as the first time point after the crossing. At tt (the lane of `signoff sim
    signoff/unaroll.toml lane --corner tt` on the sources of commit 11dcf84, whose eye is the 267.5 mV of
    the sign-off run of commit 9fe98fb) the grid edge was 1.2 ps late, and the other slices' own edges
    sit 0.7 ps before ck0's edge plus n UI: 267.5 mV was reported where each slice's own edge gives
    291.8 mV. Neither figure is safe. The aperture comes from a bench with ideal inputs, so the
    StrongARM's kickback (13 to 21 mV on the eye within a picosecond) never entered it, and the instant
    sits on the eye's steep early side (about 10 mV/ps). Cause: the eye command took one t_first for all
    four slices, found on the time grid, and trusted the aperture to the picosecond. Fix: `unaroll_meas
    eye` reads each slice at its own clock's interpolated rising crossing plus the aperture and takes each
    bit's worst over +-2 ps around it (`eye_window_ps = 4` in its output); lane.py finds bit 0's edge by
    interpolation. The same waveform now reads 265.4 mV (slice 1, the kickback dip), 291.8 at the instant
    alone (`eye_point_mv`); the other readings are in doc/notes/meas.md. The tap-2 loop is read by
    interpolation too (45.3 to 46.9 ps at tt), and fails when it finds no d edge instead of printing 0.
    Open: the sampling phase is still the pulse's chosen instant, not the widest eye's, and the lane lands
    2.5 ps before it at tt (`sample_offset_ps` -2.54).
15. **The block benches drove their inputs from ideal sources.** The CTLE's AC bench had voltage sources
    on the pads, the summer's benches B-sources on its inputs and ideal ramps on its decisions, and every
    block bench pushed iref from an ideal 20 uA source. Fix: the bench driver (50 ohm a side, AC coupled)
    on the pads of benches/ctle_ac.sp and of the rx AC (meas_rx.rx_ac), with the gain taken against the
    pad voltage; the CTLE's output resistance (295 ohm*rscale a side) ahead of the summers in
    benches/summer_ac.sp, summer_tap.sp and the DAC deck; the decisions of summer_tap.sp from two real
    mux-latches with their lane loads; the bias block as built in every front-end bench. What moved: the
    tap step (ideal 15 ps ramps against the mux's real edge, 19.8 against 24.0 ps at tt with the same
    summer, doc/notes/summer.md, failure S2); the AC figures hardly (the pads' 25 ohm source). The clock
    phases of the rx-level benches (rxdeck.clock_sources) are unchanged.
16. **The whole receiver with the bias block, the servos and the reworked summer, at tt.** A short run,
    120 bits of PRBS7 with 68 checked (`python3 benches/unaroll.py lane --corner tt --bits 120 --dir
    build/dev/front/lane120`, commit 14cb794, 9 min 11 s wall, 9 min 8 s CPU): the operating point was
    found at every CTLE code (code 6's pulse deck by the second homotopy) and the lane carried data.
    eye_inner_mv 312.8 (slices 312.8 / 335.6 / 345.3 / 325.8), bit_errors 0 of 68, latency_ui 9.36,
    capture_slack_ps 50.5, handover_slack_ps 226, energy_pj 0.195 (3.11 mW), tap2_loop_ps 65.8 (ck to d
    48.2 plus the summer's 17.7); codes chosen from the pulse: CTLE 7, h1 20, h2 -9, h3 -3. For scale,
    the all-transistor 120-bit run of the twin swap (Twins to transistors, step 7, before junction
    geometry) gave 283.5 mV, 0 of 68, 9.29 UI and 0.165 pJ/bit. The 560-bit lane and the other corners
    were not run here.
17. **Ideal bench sources and stand-in loads flattered the blocks.** The four bench phases were voltage
    sources with linear 10 ps edges and no impedance, the block benches drove their inputs from ideal
    or B sources, and the StrongARM's clock-to-output bench loaded it with an old AOI22 input. With
    real ones (and a first upsizing of the mux-latch's driver) the capture slack at ss_hot fell from
    17.2 to 2.6 ps, and the StrongARM reached 39.2 ps against 40 (Digital blocks 13, Slicer 18). Fix: every phase through the last stage of a clock
    distribution (`clkdrv` in benches/driver.sp: two inverters on their own supply, outside the lane's
    energy, and 2 fF of route; 14 to 16 ps edges into a clock buffer at the slow corners), the block
    benches' clocks through the clock buffer at their phase's loads, decisions from drivers of the SR
    latch's and the mux-latch's strength, the StrongARM's inputs behind the summer's output, each block
    loaded by its next stage (`doc/interfaces.md`, "Bench sources and loads"). Loads of a clock net that
    a bench does not build stand in as the charge they draw on an edge (measured at tt, scratch decks
    build/dev/slicer/scratch/ckq). The lane places its phases by the delay from the ideal waveform to the
    buffered clock (`meas_digital.clkbuf_delay`: driver and buffer, 28.5 ps at tt), and the StrongARM's
    aperture is read at its pins (2.1 to 4.3 ps after its clock's 50 %).

18. **The lane on the round-3 blocks and the real bench phases** (a design run, not the signed-off
    560-bit lane): `python3 benches/unaroll.py lane --corner tt --bits 120 --dir
    build/dev/slicer/lane120`, 598 CPU-s for the whole bench (`/usr/bin/time -v`), the transient of
    120 bits 4.8 minutes of it. CTLE code 7, h1 code 21 (44.2 mV), h2 -8, h3 -3; eye_inner_mv 282.5
    (slices 282.5 to 307.3), bit_errors 0 of 68 checked, latency_ui 9.43, capture_slack_ps 60.2,
    energy_pj 0.179, handover_slack_ps 225.7, tap2_loop_ps 65.9 (ck_to_d_ps 46.1), sample_offset_ps
    1.5. The receiver carries data with the new phases. The energy is 0.015 pJ/bit over the 560-bit
    sign-off lane of commit 9fe98fb (larger clock buffers and mux drivers, the DACs' code buffers); the
    bench's clock drivers are not in it.
19. **The blocks bench cost 5.7 CPU-minutes a corner**, and a planted fault reruns its bench at every
    corner. At tt the four-slice ring took 109 s, the flops' bisection and the capture run about 100 s
    (which the capture bench ran again), the CTLE's calibration run 30 s and the mux and clock buffer
    45 s. Cause: the design review's benches and the digital blocks' timing benches had grown inside
    blocks. Fix: the ring (R1), the calibration isolation (R3) and the mux-latch's delays are benches of
    their own (`ring`, `cal`, `mux`; the mux bench runs at the slow corners of its budget rows only), the
    flops and the capture run in the capture bench alone (the row demux_bytes reads capture.demux_ok, at
    pair_wire 1 and 2 as the capture slack), and the ring checks 20 bits after 12 of warm-up instead of
    47 (every slice meets each of the pattern's five positions once; ring_margin_ps 43.84 ps at tt
    either way). With the rx AC of every code, the compression and kickback benches and the model added,
    blocks took 103 to 123 CPU-s a corner (`/usr/bin/time -v signoff sim signoff/unaroll.toml blocks
    --corner C` on commit a5caef2, build/dev/so/blocks-C; 123 s at tt, 110 ss_hot, 103 ss_hot_rlo, 108
    ss_cold, 123 ff_cold). The compression's DC sweep took three times as long (24 against 8 s at tt)
    with the rx's whole operating point as its starting guesses as with the latch guesses, for the same
    rows; it starts from the latch guesses.
20. **An AC run after `alter` gave wrong summer outputs in the same ngspice session, with no T line in
    the deck.** The rx's AC at each CTLE code, the code altered between runs in one session: slices 0
    and 2 came out up to 1 % off, slices 1 and 3 within 0.2 %; code 7 run alone matched the lane's own
    pulse run to 5e-6, and a second AC run at the same code in one session was exact. The operating
    point after the loop equals a fresh one to 30 uV. Cause: not found in ngspice; failure (a) of the
    twin swap below laid it on the channel's T line, but the rx alone shows it. Fix: one session a code
    (`meas_rx`), as `lane.pulse_ac` has it (dev decks in build/dev/front/rxm-tt).
21. **The rx's code-7 session took 26 s in three source steppings.** Each analysis of the session (the
    operating point, then two AC runs) found its operating point again by source stepping from zero,
    because the runner's first method, labelled Newton from the guesses, had Newton switched off
    (optran's first field; the runner now switches it on). Fix here: the operating point from the latch
    guesses in a session of its own (`rx_op`), written, and each code's session from it by ngspice's own
    Newton; the runner's homotopies only when that fails.
22. **The rx pulses from a source and a load against the lane's pulse run.** The blocks bench takes the
    driver and channel as a Thevenin source at the pads and the rx as their load (`meas_rx`). At tt its
    pulses at the slicer inputs agree with the lane's (`lane.pulse_ac`) within 0.03 % of the peak at
    codes 1, 2, 4, 6 and 7, and differ by 0.13, 0.32 and 0.06 % at codes 0, 3 and 5. Cause, in the
    lane's runs: at codes 0 and 5 its pad response has single points off at multiples of 1.25 GHz (up
    to 22 % at 36.25 GHz), and at code 3 its slicer responses sit 0.37 % low at low frequencies, where a
    fresh run of code 3 from the latch guesses agrees with the blocks bench within 0.03 %. Fix: none in
    the blocks bench. The lane's pulse deck, which ran an operating point, a write and the AC in one
    session, is gone: the lane takes meas_rx's pulses (item 24).
23. **The ring bench spent most of its time on static DACs.** Its deck held the eight slicers' thrdac
    and trimdac, 432 of its devices, which cost as much per Newton iteration as the switching ones: 158
    CPU-s at tt, and the planted R1 fault reruns it at every corner. Fix: each StrongARM's threshold
    nodes at the DACs' DC level at the h1 code (solved by benches/slicer_dac.sp, as before for the h1
    table) behind the DACs' output impedance, as the trip bench has them (`ring.deck`). At tt 58 CPU-s,
    ring_margin_ps 43.8368 against 43.8367 ps with the DACs in the deck; at the other corners 44.28 to
    45.01 ps, no wrong decision (`python3 benches/ring_check.py --corner C --dir build/dev/ring3-C`,
    commit 65d24e6). The planted fault (tests/cases/r1_latch_transparent.patch) still fails it: -16.26 ps
    at tt.
24. **The lane took 25 CPU-min at tt against its 18.** The transient of 560 bits was about 22 of them (at the
    120-bit run's rate below): 0.04 CPU-s a simulated picosecond, almost all of it matrix loading, at a
    largest step of 2 ps (5,408 time points for the 8.5 ns of a 120-bit run). Fix: a largest step of 4 ps
    (`lane.TRAN_MAX_PS`), and the pulses from the blocks bench's rx-level AC (`meas_rx`: the channel as a
    source, the rx's AC at 30 points a decade from one operating point, 21 CPU-s) in place of the lane's eight
    AC runs of the whole deck at 2,000 points each (item 22's open fault goes with them). The same 120-bit
    lane at tt (the sources of commit 6458992 but for the step, the same blocks and codes; `lane.main` with
    120 bits and `TRAN_MAX_PS` 2, 3 and 4, run folders `build/dev/lane120-tt`, `lane120s3-tt`, `lane120s4-tt`;
    the figures by `unaroll_meas` on each run's waveform, the slack of the d captures and of q alone, since e
    did not toggle in so short a run, item 25):

    | largest step | time points | transient CPU-s | eye_inner_mv | eye_point_mv | capture slack of d (ps) | latency_ui | energy_pj | handover of q (ps) |
    |---|---|---|---|---|---|---|---|---|
    | 2 ps | 5,408 | 317 | 339.7 | 345.6 | 60.41 | 9.439 | 0.2007 | 226.33 |
    | 3 ps | 3,990 | 237 | 340.9 | 349.3 | 60.18 | 9.442 | 0.2010 | 226.22 |
    | 4 ps | 3,231 | 177 | 343.7 | 351.3 | 59.77 | 9.449 | 0.2011 | 226.38 |

    At 4 ps the inner eye reads 1.2 % high and the capture slack 0.6 ps low; the buffered clock's edge
    moves by 0.5 ps, and the lane and the model's replay both take the edge the run itself gives. The
    lane now refuses a transient that stops short of its end (5 ps stopped silently, tool notes). The
    compression bench read on the lane's signal (meas_model) came in meanwhile: 71 CPU-s at tt from the
    operating point of the lane's whole deck, and 224 CPU-s from the rx's nodes alone
    (build/dev/comp-rxop-tt), so the lane finds that operating point first (`lane.op_deck`). The lane
    now takes 17.1 CPU-min at tt (`/usr/bin/time -v python3 benches/unaroll.py lane --corner tt`, commit
    70329b4, build/so/lane3-tt): the transient 799 s, the compression 73, the block benches 85, the
    rx-level AC 30, the kickback 15, the fit file 7 and the model's sweep 13 (wall times of the steps,
    the machine shared); 16.1 to 17.2 CPU-min at ss_hot, ss_hot_rlo and ss_cold, and 18.8 to 20.3 at ff_cold (two runs), once over the
    20 CPU-min a lane may take (design review C5; doc/model.md, Results): open.
25. **A short lane could not show e toggling at the trained error threshold.** The logic trains T to the
    level of a 1 after a 1 (208 mV at code 96, tt), so e is 1 for about half of those bits at slice 0, an
    eighth of the error bits. In a 120-bit run e crossed vdd/2 no time in the 68 checked bits, and the
    earlier check (e at 1 in at least 10 % of the error bits) sat at that share by design. Fix: the lane
    fails when e crosses fewer than 4 times in the checked bits or is read one way only, and checks this
    after every other figure is logged, before the capture slack that needs e's edges.
26. **The whole CI run is over its compute budget.** `.ci/run` on a clean clone of commit 0009998, with
    an empty HOME, ended SIGNOFF OPEN in 54 min of wall on 8 cores and 247 CPU-min (the script's own
    count; `/usr/bin/time` gave 14,663 s user and 171 s system), against 40 min and 200 CPU-min. The
    spec check took 1,696 s of wall with the benches side by side, the faults 1,450 s one after another.
    Each lane took 22 to 24 min of wall beside seven other benches (16.1 to 17.2 CPU-min alone, item 24),
    the blocks bench 4 to 4.8 min, each capture run about 2 min. Cause: the lane now measures its own
    compression and kickback and trains the model at eight codes, the blocks bench reads its compression
    on a transient (60 CPU-s), and the benches slow each other down when eight share the machine. Fix:
    the sources without breakpoints (item 27), one code-buffer set for the eight h1 networks (Slicer,
    item 21), the capture and ring benches at a 2 ps step (item 28) and the blocks bench's decks without
    what stands still (item 29). `.ci/run` on a clean clone of commit d5010be with an empty HOME
    (`env -i PATH=$PATH HOME=/tmp/emptyhome_ci2 PDK_ROOT=/opt/pdk /usr/bin/time -v bash .ci/run`) ended
    SIGNOFF OPEN, 5 of 5 faults caught, in 38 min of wall on 8 cores and 172 CPU-min (the script's own
    count; `/usr/bin/time` gave 10,198 s user and 133 s system): the spec check 1,278 s, the faults
    817 s. Each lane took 16.3 to 17.8 min of wall in it, the blocks bench 3.5 to 3.8 min, a capture
    run 1.2 to 1.6 min. The mismatch bench and the logic's flow are still to come inside the same 200.

27. **The bench sources' corners cost a fifth of the lane's transient.** The tt lane's 13,981 time points
    (CI run of commit 0009998) sat at the 4 ps largest step in 5,911 steps and within 2 ps after a PWL
    corner in 3,349: every corner of the clock and data PWL sources is a simulator breakpoint, after
    which ngspice cuts the step to a tenth of the gap to the next corner and drops to first order. Fix:
    the sources are B sources of time with no corners. The data edges are tanh steps of the same 16 ps
    from 10 to 90 % (`prbs.wave`, `prbs.b_source`), and every bit spectrum (lane.read_pulses,
    fits.bit_spectrum, meas_model._linear, meas_channel.bit_spectrum, now x / sinh(x) with
    x = pi^2 f tau) takes the same waveform; the bench phases are a 4 GHz sine through tanh with 8 ps
    from 10 to 90 % (`clockwave` and `clockfrom` in benches/driver.sp), held at their stopped level
    until the trough before their first rise, as before. Scratch runs of the CI run's tt lane deck (one
    thread, 36 ns): 810 CPU-s and 13,981 points with PWL sources, 644 CPU-s and 9,016 points with B
    sources; the Newton iterations a point rose from 3.9 to 4.5. A largest step of 6 ps took fewer
    points (1,147 against 1,510 over 6 ns) but more CPU (139 against 117 s, 6.9 iterations a point), and
    8 ps stopped with "timestep too small" at the channel's lossless line, so the step stays 4 ps;
    reltol, vntol, abstol and trtol moved nothing. The tt lane (`/usr/bin/time -v python3
    benches/unaroll.py lane --corner tt --dir build/dev/lane-tt`, branch src) took 858 CPU-s against
    1,026 (item 24), the transient 630 s against 799; eye_inner_mv 313.7 -> 320.9, model_err_pct
    5.1 -> 2.2, capture_slack_ps 59.38 -> 59.25, latency_ui 9.480 -> 9.485, energy_pj 0.2002 -> 0.2002,
    handover_slack_ps 226.1 -> 225.5, the trained codes unchanged. The blocks bench at tt moved
    channel_pulse_err_pct 0.0053 -> 0.0063 %, clkbuf_src_delay_ps 28.47 -> 28.34, the kickback fit's
    offsets by up to 0.3 mV, and the model's trained h1 at code 7 from 8 to 10 (the sign-sign loop's end
    point moves by a code or two with its input; eye_width_ui 0.759 -> 0.763).
    The capture bench keeps its pulse clocks (its phases are still placed by the clock buffer bench's
    delay, now taken on the tanh waveform: 28.34 against 28.47 ps at tt, capture_slack_ps 41.36 -> 41.50
    at tt, build/dev/capture-tt2 of branch src): with the B-source clocks ngspice 45 ended capture.sp with
    "Timestep too small" at its stop time (a step of 1.25e-24 s after the last stored point at the stop
    time), at stop times of 2,748, 2,750, 2,751 and 2,752 ps, not at 2,750.5 ps; clkbuf.sp and the lane
    deck with the same clocks ended cleanly, and the cause is not found.
    The other corners with the same sources (`benches/unaroll.py lane --corner C --dir
    build/dev/lane-C`, branch src at commit fa25d41, before the shared h1 buffers; ss_hot with the fix
    below, build/dev/lane2-ss_hot at commit a5b43fd), against the CI run of commit 0009998:
    ss_hot_rlo 919 CPU-s, eye_inner_mv 213.0 -> 226.3, model_err_pct 5.6 -> 3.6; ss_cold 911 CPU-s,
    326.0 -> 343.9, 12.1 -> 6.0; ff_cold 1,021 CPU-s, 324.0 -> 334.0, 12.1 -> 7.1; ss_hot 770 CPU-s,
    275.5 -> 288.5, 10.1 -> 2.2; no bit error at any corner. The eye moved by 2 to 6 %, more than the
    1.2 % that the step moved it (item 24), and the model's agreement improved at every corner; which
    part of the change (the data edge's shape, the clocks' edge, the time points) moved it is not
    separated. The calibration bench with the PRBS31 source as B sources (`benches/unaroll.py cal`,
    build/dev/cal-C, branch src): cal_residual_mv 0.0457 -> 0.0423 at tt and 0.0210 -> 0.0190 at
    ff_cold, 53 and 45 CPU-s.
    At ss_hot the first lane with B-source phases took 1,554 CPU-s (build/dev/lane-ss_hot, branch src):
    76,654 Newton iterations, 364 rejected points and 881 steps of under 0.1 ps in its first
    80 ps, while its clocks still stood. Cause: source stepping, which found the operating point, scales
    the DC sources but not a B source, so ck180 and ck270 stood at vdd while every supply ramped, and the
    rx settled from an unsettled state. Fix: each phase is its stopped level as a DC source with the
    waveform's move in series (a B source at 0 until the phase starts); the first 400 ps of the same deck
    then took 110 points and 402 iterations.

28. **The capture and ring benches stepped at 1 ps.** Both decks hold a few hundred transistors for 2.6
    to 2.8 ns, and their figures are edge times read by interpolation. At a 2 ps largest step
    (`benches/capture_check.py` and `benches/ring_check.py --corner ss_hot`, build/dev/*-ss_hot-2p of
    branch step, against build/dev/*-ss_hot-1p of branch src) capture_slack_ps moved 22.638 -> 22.634,
    the flops' setup and hold not at all, ring_margin_ps 44.79 -> 44.38 and ring_errors stayed 0; CPU
    104 -> 85 s and 96 -> 81 s. Both run at 2 ps now; the capture bench runs 20 times in CI (ten for its
    rows, ten for the planted wrong edge) and the ring 10.

29. **The blocks bench took 3.6 to 4.8 CPU-minutes a corner against its 3**, and it runs again at every
    corner for a planted fault. Where it went at tt (ngspice's time per run, `python3 benches/unaroll.py
    blocks --corner tt --dir build/dev/base-tt` on commit 654065f, 237 CPU-s in all): the compression
    bench 78 s, the trip bisection 27, the rx's operating point 12 and its eight AC runs 13, the CTLE's
    AC 13, the kickback 19, the DACs' operating points 13, the summer's tap steps 12, the clock buffer
    10; outside ngspice the model's sweep 16 and the chain fits 8. Causes and fixes:
    - *Devices that stand still.* The compression bench, the rx AC and the kickback bench held the demux
      and every StrongARM's thrdac and trimdac. With the clocks stopped the demux holds its state, and
      the DACs' codes are static, yet each device costs its matrix loading at every Newton iteration:
      two fifths of the compression deck's 1,294 devices, half the rx AC's. Fix: those decks leave the
      demux out and take each threshold node as a source at its level in the deck's own operating point,
      behind the DACs' output resistance and 40 fF (`rxdeck.rx_front`, `still_cells`), as the ring bench
      does (item 23), and the rx's operating point is found without the demux, which no deck after it
      holds (8 s against 12 to 21 at tt): the compression transient 30 s at tt instead of 60, each rx AC
      run 0.4 s instead of 1.5, the kickback 10 s instead of 26 (runs side by side). The compression rows
      moved by at most 0.011 mV (0.006 %; the demux's part of it, the DACs' under 0.0002 mV), the rx
      pulses by under 4e-7 of their peak, the kickback rows by at most 0.013 mV.
    - *The compression transient's first steps.* Without the demux, Newton failed over and over at
      ngspice's first steps, a hundredth of the 1 ps print step: 1,562 iterations in the first 250 ps
      against 390. Fix: a print step of 2 ps (`meas_model.COMPRESSION_TSTEP_PS`), 382 iterations; rows
      moved by under 0.0002 mV.
    - *Operating points found again from zero.* Each of the CTLE bench's eight AC runs took gmin stepping
      (1.3 s a code at tt), and so did each of the summer bench's nine operating points (0.8 s a point at
      ff_cold). Fix: each deck's operating point alone first, then the deck with it as .nodeset guesses,
      from which Newton converges in a few iterations (`meas_ctle.measure`, `meas_summer.run_ac`). The
      CTLE's figures came out the same to the last digit; the summer's Newton stopped 6e-5 short in
      summer_gain at the deck's reltol 1e-4, where gmin stepping at 1e-4, 1e-5 and 1e-6 agree, so it
      runs at 1e-5 (summer_lin250 0.944952 against 0.94495 at tt).
    - *The DACs' 135 operating points by gmin stepping* (12 s at tt, 25 at ff_cold). Fix: source stepping
      at the same reltol 1e-5 (`slicer_dac.sp`, `errslice_dac.sp`): the same thp and thn to the printed
      1 uV at every code at tt and ff_cold, in 40 % of the time. The trip bisection starts from 1.52 times
      thp - thn, so trip points moved by up to 2 uV (h1_zero_mv 0.153169 against 0.15477 at tt).
    - *Arithmetic outside ngspice.* The model's bathtub took two pow calls a sample for the compression's
      slope, and the chain fit stacked its least-squares system twice at each of 160 iterations. Fix: a
      sample whose error probability is exactly 0 even at the largest slope is counted without it
      (`model/src/eye.cpp`), and the fit writes its system in place (`fits.vector_fit`): the same sweep
      output byte for byte and the same fits to the last bit, the sweep 9 to 13 s instead of 13 to 18,
      the fits 6.6 s instead of 8.2.
    - Tried and dropped: the compression at a largest step of 4 ps (rows up to 1.17 mV off, 0.7 %; knee
      324.5 against 313.1 mV, order 1.38 against 1.46 at tt); the mux-latches as sources too (rows up to
      0.54 mV off: the decision nets carry the summers' signal back through the taps' switches); the
      DACs' operating points from starting guesses (Newton failed at most codes, 31 s against 25 at
      ff_cold) and the summer DAC's by source stepping (failed at ff_cold) or from guesses (95 of 126
      fell back to gmin stepping); the rx's operating point by gmin stepping (another state of the
      demux), or in two steps from the rx without its demux (37 s); the compression deck's lines in
      another order (item 31).
    Each run alone, one after another, with other work on the machine (`/usr/bin/time -v python3
    benches/unaroll.py blocks --corner C`; run folders build/dev/z-new-C on commit f4e9a80 and
    build/dev/z-base-C on commit 654065f):

    | corner | before (z-base-C, commit 654065f) | after (z-new-C, commit f4e9a80) |
    |---|---|---|
    | tt | 281 s | 155 s |
    | ss_hot | 277 s | 172 s |
    | ss_hot_rlo | 267 s | 176 s |
    | ss_cold | 241 s | 167 s |
    | ff_cold | 329 s | 197 s |

    (user plus system). With the breakpoint-free sources and the shared h1 buffers merged in (commit
    d9735d3, build/dev/blocks-C of branch merge, other runs beside it) the bench took 188 s at tt and
    199 s at ss_hot_rlo, and 3.5 to 3.8 min of wall a corner in the whole CI run of commit d5010be.

    What moved (z-new-C against z-base-C): 38 to 57 of the 206 figures a corner, all by little. Rows:
    h1_zero_mv -0.0016 mV at tt and +0.0015 at ss_hot_rlo, h1_step_min_mv +0.0008 mV at ss_hot,
    h1_step_max_mv and h1_max_mv by up to 0.001 mV, err_thr_max_mv and trim_range_mv by up to 0.002 mV,
    rx_peak_db by up to 4e-5 dB, eye_width_ui by up to 7e-6 UI. Otherwise the h1, trim and error
    threshold tables by up to 0.002 mV (the DACs' levels), summer_lin250 by 2e-6, the chain fits' errors
    by up to 3e-5 %, compression_fit_err_pct by up to 0.004 %, the kickback's gains by up to 5e-5 and
    offsets by up to 0.0007 mV, eye_inner_mv by up to 0.013 mV and each code's eye figures by as little.
    train_cycles, train_flags, ctle_code and the compression's knee and order moved at no corner.
30. **The flops' setup and hold cost 36 s a run** (`meas_digital.flop_times`), in the capture bench,
    twice a corner, and in the lane. Cause: nine runs of benches/flop.sp, each finding the same operating
    point by gmin stepping (0.6 s), one of them only to see that the bracket's narrow end fails. Fix:
    the later runs start from the first run's operating point by Newton, and the narrow end is run
    only for a test that passed at every point of the bisection (a test that failed at one has a
    failing end inside the bracket): eight runs, 11,290 Newton iterations at tt against 13,905 (27 s
    against 36 in one pair of runs side by side, 30 against 32 in another; the first run solves its
    operating point twice, once to write it). Setup and hold came out the same to the
    last digit at tt and ss_hot_rlo (17.654628 and 1.126176 ps at tt, 25.118856 and 3.169018 ps at
    ss_hot_rlo; build/exp/flop-n-C against flop-b-C, commit e615c83).
31. **The rx-level operating point holds latches at their balance, and the compression bench's rows
    depend on how its transient's rounding resolves them.** rx_op (meas_rx) and the compression
    bench's operating point find, from the latch guesses, slice 0's SR latch with both outputs at
    0.41 V at tt, and at the other corners slices 2 and 3's StrongARMs with ra = rb (0.285 V at
    ss_hot_rlo, 0.319 at ff_cold) and their SR latches at 0.09 to 0.11 V on both sides; the guesses set
    them apart, but the homotopy ends on the balanced solution. The compression transient resolves them
    in its first 100 ps (the up to 1.7 mV of ringing that doc/model.md allows for), one way or the other
    by rounding. The order of the compression deck's lines, which orders ngspice's matrix, turned them
    the other way at ss_hot_rlo and ss_hot: rows moved by up to 14 mV, compression_knee_mv 312.0 against
    342.9 mV (order 1.13 against 1.04, fit error 6.62 against 5.78 %) at ss_hot_rlo and 310.8 against
    290.5 mV at ss_hot (build/dev/f3-new-C, commit cde531b), with no change at tt and ff_cold. Fix
    here: the deck keeps its former order (commit d420b52), and every change of item 29 was checked
    against the compression figures at all five corners (build/dev/z-new-C against z-base-C, and
    build/exp/ff-C for the rx's operating point without its demux alone). The latches now start the
    transient decided (item 32).
32. **The compression bench's latches had no definite state** (item 31). Cause: the operating point
    holds them at their balance and the transient's rounding resolved them. Fix: the transient starts
    from `.ic` lines that hold every SR latch at outp = 0, outn = vdd, every mux output at d = 0 and the
    evaluating StrongARMs (slices 2 and 3) at ra = vdd, rb = 0 (the state of the latch guesses) while
    ngspice finds its initial point, then let them go; the AC stays at the operating point; the bench
    fails if an SR latch stands less than 0.8 vdd apart when the signal arrives
    (`meas_model._compression_ics`). With the deck's lines in either order, on one operating point (a
    scratch caller, build/dev/scr/reorder.py, not committed; ss_hot_rlo on the rx_op.raw of
    build/dev/blocks-new-ss_hot_rlo, tt on that of build/dev/new-tt/pulse):

    | compression bench | order in use | former order (before commit d420b52) |
    |---|---|---|
    | commit e893491's deck on commit d12a0de's netlists, ss_hot_rlo (build/dev/reorder-old{A,B}-ss_hot_rlo) | knee 330.8 mV, order 1.071, fit error 6.19 % | 318.3 mV, 1.111, 6.58 % |
    | this deck, ss_hot_rlo (build/dev/reorder2-new{A,B}-ss_hot_rlo, commit 3b5c56d) | 291.8 mV, 1.213, 7.42 % | 291.8 mV, 1.213, 7.41 % |
    | this deck, tt (build/dev/reorder2-new{A,B}-tt, commit 3b5c56d) | 313.0 mV, 1.471, 8.80 % | 313.0 mV, 1.471, 8.80 % |
    | this deck, ss_hot_rlo, commit 73f83e4's netlists (build/dev/reorder3-new{A,B}-ss_hot_rlo) | 291.8 mV, 1.213, 7.42 % | 291.8 mV, 1.213, 7.42 % |

    The summer outputs of the two orders differ by at most 0.15 mV at ss_hot_rlo and 2e-6 mV at tt over
    the whole transient. The blocks bench at ss_hot_rlo on commit 73f83e4 (`/usr/bin/time -v python3
    benches/unaroll.py blocks --corner ss_hot_rlo --dir build/dev/blocks-g-ss_hot_rlo`, 114 CPU-s)
    gives the same 291.8 mV, order 1.213, fit error 7.42 %, with train_flags 0 and eye_width_ui 0.752. The state chosen moves the figures (knee 291.8 mV at ss_hot_rlo against 312.0
    and 342.9 before): the slicers' input pairs load the summers by the state they hold. Tried and
    dropped: writing every latch with one period of the phases before the signal (a decision on the
    inputs at rest; knee 321.5 mV at ss_hot_rlo, build/dev/blocks-new-ss_hot_rlo, and the same in either
    order), which costs 250 ps more of transient; its transient stalled at tt where the error slicer
    resets, which came from that slicer's 6/3-fin inverters of the time (Slicer, item 22), not from the
    phases.

33. **The compression bench refused the top code at ss_cold once the CTLE's ceiling was raised.** The blocks
    bench measured the chain's compression at code 7, the code the model had always chosen; with the
    ceiling at 14.3 the model chooses 2 to 6, and code 7 over-equalises at ss_cold, where, with the
    compression bench's latches started decided (item 32), 1 of 720 rows came out above 1.3 times its
    linear sample and the bench stopped (`benches/unaroll.py blocks --corner ss_cold`, build/i/ and
    build/i2/ of branch integ). Fix: the blocks bench and the lane measure compression and kickback at
    the code that the model chooses on the fit file without them (`blocks.linear_code`, the lane's
    `fits_linear.txt`), printed as `compression_code`. The lane's first try also started its operating
    point there: its transient at ff_cold then stopped with "timestep too small" at 505 ps on the
    channel line's node (build/i3/lane-ff_cold of branch integ, commit c8697d5; 4,044 Newton iterations
    in 136 points from the start), while tt, ss_hot, ss_hot_rlo and ss_cold ran clean. Its operating
    point is again the one at the ISI-only eye's code over every code, as before, and ff_cold then ran
    clean (build/i4/lane-ff_cold of branch integ2, commit 7eb1d3d: eye_inner_mv 195.4, no bit error,
    held_sag_mv 64.0 against the row's 65, 675 CPU-s); the cause of the stop is not found. The
    blocks bench on commit c8697d5 (build/i3/blocks-C of branch integ): compression_code 3, 3, 6, 3, 3
    and ctle_code 3, 3, 6, 2, 3 at tt, ss_hot, ss_hot_rlo, ss_cold and ff_cold, compression_fit_err_pct
    7.2 to 13.9 %, train_flags 0, 133 to 165 CPU-s a corner on a loaded machine; ss_hot_rlo's code moved
    from 5 to 6 (review L7). The lanes of that commit took 760, 738, 748 and 692 CPU-s at tt, ss_hot,
    ss_hot_rlo and ss_cold (build/i3/lane-C) and ff_cold 675 CPU-s from the restored operating point
    (build/i4). The ceiling of 16 (Rs 2150 ohm) that the CTLE's second attempt dropped for the ss_cold
    stop at code 7 (doc/attempts/ctle_code-*.md) was not tried again with the compression at the chosen
    code. The bench still trains the model twice at that code on the file without compression (the
    sweep, then a short training for the kickback's codes); the sweep's own codes would serve.

34. **The two faults aimed at the blocks bench stopped it instead of failing its rows.** In the CI run of
    commit c8a7a42 the faults r6_stuck_threshold_bit and model_termination_5_ohm were not caught: with
    either slip no CTLE code trains, so the new sweep on the fit file without compression (item 33) chose
    no code, the bench stopped with "no CTLE code trained" at every corner, and the sign-off read the rows
    as giving no value. Fix: when that sweep trains no code, compression and kickback are not measured
    and the model's figures are those of the file without them; the bench prints train_flags (1 with
    either slip, by hand at tt on patched copies) and no training time. A row without a value is not a
    failing one, so model_termination_5_ohm aims at train_flags (doc/model.md). The CI run of commit
    ae10627 caught all six faults.

35. **The mismatch bench drew fewer devices than it said, and then stopped.** Its first drawn copies put
    `delvtrand` after a device line's inline comment (`$ ...`), so in development runs most devices of
    the CTLE and the summers went undrawn (the sign-off's netlist strips comments, and there they were
    drawn). Fix: the draw goes before the comment. Later, once the StrongARM's buffer inverters took their
    fins from the parameters `wbn` and `wbp`, the bench stopped at "cannot read nfin '{wbn}'" (seen by a
    refactor's run at tt), and the error slicer's drawn copy was instanced without errslice.sp's 3/2
    fins. Fix: a device's fins come from its block's defaults under the instance's values, and the error
    slicer's copy takes its instance's parameters from spice/errslice.sp (doc/notes/mismatch.md,
    Failures, items 1 and 4; met in the CI runs of commits ae10627 and e2ab88e).

### Twins to transistors, one block at a time (tt, 120 bits)

These are short design runs at tt, 120 bits of PRBS7 with 68 bits checked, not the signed-off 560-bit
lane. They use the sources of commit 2698153, before item 10's fix: the rx-level decks (pulse AC, lane)
take their operating point from `optran 1 0 1 100n 10u 0`, and no run that gave figures used a transient
op. Each step takes the blocks named to transistors and keeps the rest as twins (spice/behav/). The
channel has no twin. CPU time is user plus system for the whole bench (ngspice and meas/ included), from
`/usr/bin/time -v`, on cores shared with a sign-off run.

    UNAROLL_BEHAV=<twins> python3 benches/unaroll.py lane --corner tt --dir build/dev/swap/stepK --bits 120

| Step | Blocks in transistors | eye_inner_mv | bit_errors / bits_checked | latency_ui | energy_pj | CPU time | Run folder |
|---|---|---|---|---|---|---|---|
| 0 | none (all nine twins) | 433.8 | 0 / 68 | 9.497 | 0.128 | 52 s | build/dev/swap/step0 |
| 1 | term, ctle | 403.9 | 0 / 68 | 9.481 | 0.130 | 62 s | build/dev/swap/step1 |
| 2 | + summer | 347.5 | 0 / 68 | 9.462 | 0.134 | 143 s | build/dev/swap/step2 |
| 3 | + thrdac, trimdac | 335.9 (CTLE code 6) | 0 / 68 | 9.481 | 0.147 | 271 s | build/dev/swap/step3 |
| 4 | + strongarm | 300.5 | 0 / 68 | 9.458 | 0.154 | 375 s | build/dev/swap/step4 |
| 5 | + mux | failed (lane operating point) | - | - | - | 158 s | build/dev/swap/step5 |
| 6 | + clkbuf | failed (pulse operating point) | - | - | - | 2898 s | build/dev/swap/step6 |
| 7 | all (+ demux; UNAROLL_BEHAV unset) | 283.5 | 0 / 68 | 9.286 | 0.165 | 1054 s | build/dev/swap/step7 |

The summer moved the eye most: -56 mV from step 1 to 2. The DACs and the StrongARM together took 47 mV
(step 2 to 4, both at CTLE code 7), term and CTLE 30 mV, and mux, clkbuf and demux together 17 mV (step 4
to 7). From step 4 to 7 the sampling instant also moves by -1.7 ps (sample_offset_ps) and the latency
by -0.17 UI. Failures met:
(a) Step 3 ran, but it chose CTLE code 6, not 7. The pulse AC of code 7 (the last of eight in one ngspice
session) was wrong at every multiple of 1.25 GHz, by up to 0.02 V/V; 1.25 GHz is 1/(2 td) of the
channel's 0.4 ns T line. That cut code 7's eye estimate from 358 to 309 mV. Run alone, code 7's AC
matches step 2 to 2e-8 and has the same operating point. Step 5's code 7 and step 7's code 4 show the
same pattern. Cause: not found in ngspice; the AC at those points depends on the analyses run before it
in the same session (the T line's state, by its period). Fix: `lane.pulse_ac` runs each code in its own
ngspice session (after commit 2698153). A dev lane at tt on those sources had chosen h1 code 16
and h2 code -10 from such a pulse (the later `signoff sim ... lane --corner tt` run, also before the fix,
chose 17 and -9).
(b) Step 5: the lane transient found no operating point. Source stepping failed, then the transient op
("timestep too small", NaN at every node); this is item 10's failure. On a copy of the deck, `op` with
gmin stepping found the point in 18 s.
(c) Step 6: the pulse AC found no operating point at any code: source stepping failed, then the
transient op. On a copy of the deck, a plain `op` failed with every method (dynamic and true gmin
stepping, source stepping, transient op), so item 10's homotopies are not expected to pass it. This mix
(every block in transistors but the demux) is not a product configuration; cause and fix: open.

### Junction geometry: the front end's figures, before and after

The per-fin junction geometry (doc/interfaces.md) moved the front end's figures. The table gives each
figure before it (commit 11dcf84), with it (commit 73bf239) and now, at each locked corner. Before and
after are the blocks bench's parts ctle, ctle_cal and summer and the rx AC, run on clean copies of the
two commits (run folders build/dev/front/base_nojct/C and base_jct/C); now is the whole blocks bench,
`signoff sim signoff/unaroll.toml blocks --corner C` on commit 14cb794 (run folders build/dev/front/so/C).
The benches changed between after and now (item 14): the tap step is now timed against a real
mux-latch's edge, and every bias comes from the bias block.

| figure (before / after / now) | tt | ss_hot | ss_hot_rlo | ss_cold | ff_cold |
|---|---|---|---|---|---|
| ctle_peak_db | 10.3 / 10.1 / 10.2 | 9.76 / 9.37 / 9.3 | 7.89 / 7.69 / 7.85 | 10.9 / 10.6 / 10.5 | 11.7 / 11.5 / 11.4 |
| rx_peak_db | 9.89 / 8.93 / 9.31 | 9.29 / 8.03 / 8.35 | 7.62 / 6.87 / 7.16 | 10.4 / 9.49 / 9.78 | 11.3 / 9.96 / 10.2 |
| summer_tap_settle_ps | 12.3 / 19.8 / 17.7 | 12.7 / 21.1 / 21.8 | 11.7 / 14.6 / 18.8 | 13 / - / 20.5 | 15.2 / 29.3 / 20.7 |
| cal_residual_mv | 0.0462 / 0.0441 / 0.0457 | 2.03 / 1.93 / 1.9 | 0.428 / 0.412 / 0.45 | 0.0543 / 0.0514 / 0.0503 | 0.0224 / 0.0211 / 0.021 |
| summer_pole_ghz | 26.3 / 20.3 / 32.9 | 25 / 18.9 / 27.1 | 37.5 / 25.6 / 36 | 25.4 / - / 31.5 | 19.3 / 13.2 / 20.1 |
| summer_g8_db | -0.606 / -1.43 / -1.13 | -0.689 / -1.53 / -1.25 | -0.415 / -1.06 / -0.849 | -0.784 / - / -1 | -0.825 / -1.92 / -1.58 |
| ctle_cm_v | 0.531 / 0.531 / 0.5 | 0.465 / 0.465 / 0.474 | 0.532 / 0.532 / 0.477 | 0.469 / 0.469 / 0.477 | 0.529 / 0.529 / 0.522 |

"-": the run gave no figure. After junction geometry the summer's bench found no operating point at
ss_cold (Summer, item 20). Where it came from and what we did: doc/notes/ctle.md and doc/notes/summer.md,
sections "Junction geometry".

### Junction areas: the slicer's and the digital blocks' figures before and after

Every transistor took its junction geometry in commit 73bf239 (`doc/interfaces.md`). Before: the
sign-off run of `.ci/run` on commit 9fe98fb, or where it printed no such figure the blocks' round-2
tables in `doc/notes/slicer.md` and `doc/notes/digital.md`. After: commit 73bf239 with nothing else
changed, its blocks bench at tt (build/dev/slicer/base_blocks_tt) and its slicer, digital and ring
parts at the other corners (build/dev/slicer/base_C). Round 3: the blocks and benches as they stand
(build/dev/slicer/r1-C; capture slack at pair_wire 2 in build/dev/slicer/cap2w-C). Worst of the slow
corners (ss_hot, ss_hot_rlo, ss_cold) unless the row holds at every corner:

| figure | row | before | after junctions | round 3 |
|---|---|---|---|---|
| sa_clk_q_ps (ss) | <= 40 | 26.1 | 37.5 | 33.7 (with the mux as load) |
| mux_clk_d_ps (ss) | <= 10 | 9.5 | 14.4 | 8.6 |
| mux_sel_d_ps (ss) | <= 20 | 26.6 | 37.2 | 39.3 (missed, pending) |
| clkbuf_edge_ps (all) | <= 15 | 10.9 | 11.6 | 11.1 |
| capture slack, pair_wire 1 (all) | >= 10 | 33.7 | 17.2 | 22.6 |
| capture slack, pair_wire 2 (all) | >= 10 | 34.6 | - | 19.7 |
| ring_margin_ps (all) | >= 0 | 46.3 | 47.4 | 43.8 |
| h1_zero_mv (all) | <= 2 | 0.23 | 0.23 | 0.50 (worse of P and N, 1 kohm codes) |
| h1_max_mv (all) | >= 100 | 119.0 | 118.6 | 123.9 |
| h1_step_max_mv (all) | <= 4 | 2.17 | 2.15 | 2.59 |
| err_thr_max_mv (all) | >= 300 | 437.9 | 458.4 | 482.8 |
| trim_range_mv (all) | >= 40 | 56.9 | 56.9 | 59.3 |

Each block's figures at every corner are in its notes. The h1 steps stay monotonic (least step 1.88 mV).

## Channel and bench driver (doc/notes/channel.md)

1. **The first ladder (RLGC sections, delay taken out) lost far too much above 12 GHz.** It also
   reflected strongly. Cause: with the delay taken out, L and C are small beside R and G; the 8 to 12 ps
   sections cut off at 1/(pi tau) = 25 GHz, and the large shunt G is a near short at high f. Fix: no line
   L or C in the ladder (the 0.4 ns T line carries the delay), and every cell matched: its shunt
   admittance is its series impedance over Z0^2 (spice/channel.sp).
2. **Skin loss in series only and dielectric loss in shunt only: the loss rippled.** Cause: such a
   ladder's port impedance, about sqrt(R/G), falls as f^-1/4; across the T line it formed a cavity with
   the receiver's pad and via. Fix: matched cells, each branch with its Z0^2 dual; skin cells carry
   R/(2 Z0) and dielectric cells G Z0/2.
3. **Few matched cells, each holding all three branches, reflected and cut off.** Cause: below their
   corners the Debye branches are about 1 pF of capacitance (their duals the matching inductance), so
   each cell acted as a lumped LC section. Fix: one branch a cell, the large branches cut into equal
   cells and interleaved, 16 cells a side. The transient pulse agrees with the FFT of the AC run within
   0.0053 % of its peak (`meas_channel.measure` at tt, build/dev/channel/meas).
4. **The first via (0.2 pF, 0.25 nH) reflected too much beside the 150 fF pad.** Cause: a 35 ohm
   discontinuity right at the pad. Fix: 0.15 pF and 0.3 nH, 45 ohm, back-drilled so that it has no stub
   (spice/channel.sp).
5. **The first source amplitude would have put half the wanted swing on the load.** Cause: it was
   written as +-0.4 V open circuit differential, and into 50 ohm per side the load gets half the open-circuit
   voltage. Fix: each side swings +-0.4 V open circuit (`AMP_OC_SIDE`, benches/prbs.py): 0.79999 Vppd
   into 50 ohm per side (scratch deck build/dev/channel/drvcheck).
6. **The lane's transient stopped at a crossed corner.** At ff_cold_rhi_chi (ff, 0 C, 0.735 V, high R and
   C; doc/crossed-corners.md) ngspice ended the lane at 10.2 ns with "timestep too small" on the node
   behind the channel's lossless line (`python3 benches/crossed.py --lane ff_cold_rhi_chi`, commit
   5cdb52c). Cause: the line carried rel=10, which thins the breakpoints that it sets where its delayed
   input's slope changes; the step collapsed at one such change. Our copies of the stopped deck ran
   through with ngspice's default rel (222 CPU-s), with a 3 ps largest step (232 CPU-s) or 2 ps (321
   CPU-s), not with gear integration (it stopped at 0.3 ns with no error message); build/dev/ffl*. Fix:
   the default rel. The lane takes about 17 % more time points (183 -> 214 CPU-s for the tt lane's
   transient, build/dev/tt*), and the summers' outputs move by at most 2.1 mV (0.27 mV rms, ff_hot_rlo_clo).
   The channel's pulse bench then met ngspice's steps of 1e-21 s past a breakpoint, which print as one
   time, and its reader stopped on them; it now drops such rows where their values agree within a
   millionth of the largest (`spicerun.drop_repeats`, tests/test_waveform.py). The row
   held_nets_crossed runs that lane in the sign-off.

## Termination and CTLE (doc/notes/ctle.md)

1. **`ctle_ac` once found no operating point at ff_cold.** gmin and source stepping failed; the same
   deck passed at that corner minutes later and on every run since. Cause: not found for certain;
   `cells.spice` concatenates every leaf file, and other blocks' leaf files were being edited then (a
   leaf file with top-level lines enters every deck). Fix: none in the CTLE; the runner reported the
   run as failed, as it should.
2. **The behavioural twin showed no peaking at any code.** Cause: ngspice's S switch stayed open in the
   AC analysis after `alter` of its control. Fix: the twin's code switches are B-source conductances
   (the switches' on and off gds) set by the code level (spice/behav/ctle.sp).
3. **The twin's DC gain was low.** Cause: the tails' gds, which lies across Rs/2 in the half circuit,
   was left out. Fix: the tails' gds in the twin's tail sources, then the pass gates' 180 ohm: peaking
   within 0.1 dB of the transistor CTLE at every code at tt (dev script build/dev/ctle/behavrun.py, not
   committed). The twin is fitted at tt only.
4. **The AC bench spent most of its time re-solving the summers' operating point.** Cause: each `ac`
   re-solves the operating point of the four transistor summers; a single-point `ac` also broke `meas`
   ("out of interval"). Fix: one `ac lin 3 0 8e9` per code (0, 4 and 8 GHz), read by index
   (benches/ctle_ac.sp): 12 s at tt with the 50-device summers (`python3 benches/unaroll.py deck
   benches/ctle_ac.sp --corner tt --dir build/dev/summer/r2/ctle_tt`).
5. **The calibration bench cost too much.** Cause: four transistor summers at a 1 ps step. Fix: 64 bits
   (4 ns) of PRBS31 with cal on and 1 ns of the same bits with cal off (benches/ctle_cal.sp). The block
   note's run times are from an earlier summer netlist.
6. **An interim PRBS writer gave "non-increasing PWL time points" warnings.** Cause: not pursued; the
   writer was dropped. Fix: the CTLE benches take their sources from benches/prbs.py (`prbs31`,
   `source_lines`).

7. **A real reference current would have pushed the CTLE's output common mode out of the summers'
   window.** Cause: the tails were a 30:1 mirror of iref, so the drop was iref x 28.6 x 295 ohm x rscale
   (0.465 to 0.532 V with an ideal 20 uA), and the bias block spreads from 15 to 27 uA over the corners.
   Fix: a servo holds the output common mode at vcm (5/7 vdd) through the tails' gate (spice/ctle.sp):
   0.474 to 0.522 V over the corners, within 3 mV of vcm, with the bias as built.
8. **The servo sat 8 mV under vcm at ss_hot** with an slvt PMOS mirror in its amplifier. Cause: the
   mirror's diode sat 0.14 V above the amplifier's output, so its two sides saw different drain
   voltages. Fix: an rvt mirror (dev runs build/dev/front/cvar).
9. **The AC bench's DC point was not a number with the real driver**: the coupling capacitors block DC,
   so the pads carry nothing at 0 Hz. Fix: the low point is 10 MHz (benches/ctle_ac.sp).
10. **The trained code sat at the top** (row ctle_code): the model chose code 7 at tt and ss_hot_rlo, and
    every code's eye width still rose at the top. Cause: the ceiling 1 + gm*Rs/2 = 5.5; the binary code
    only moves the zero, and the top codes add little. A first step to a ceiling of 10.9 (Rs 1430 ohm)
    still left code 7 at ss_hot_rlo (doc/attempts/ctle_code-1.md). Fix: ceiling 14.3 and the zero at
    0.63 GHz at code 7 (Rs 1900 ohm, Cu 38 fF), paid in 6.7 dB of DC gain at tt (doc/notes/ctle.md).
11. **Code 7 at ss_cold was no longer a compression** with a ceiling of 16 (Rs 2150 ohm): the blocks
    bench's compression part, which runs the chain at code 7, found 3 of 720 rows at up to 1.335 times
    their linear sample and stopped (doc/attempts/ctle_code-2.md, -3.md). Cause: ss_cold over-equalises
    at its top codes; the linear precursor pulls the last bits of long runs down to about 100 mV, and the
    transistors clip the transition that follows, so its precursor comes out smaller. Fix: the ceiling of
    14.3, where the worst row is 1.296 at ss_cold; open: 0.004 from the bench's bound (doc/notes/ctle.md,
    Open points).
12. **The calibration bench stalled at ss_hot_rlo after the CTLE's resize** (over 800 CPU-s against 30
    at tt). Cause: with cal on the pads carry only capacitance behind the driver's 100 nF coupling, and
    the trapezoidal rule rang there at 3 nV in steps of 0.15 fs; grounded and floating code switches
    both met it, in one run or the other. Fix: Gear integration in benches/ctle_cal.sp; the figures
    where both methods ran agree to four digits.

## Summer (doc/notes/summer.md)

1. **Without a dump path the output common mode moved with the tap code.** Cause: the taps draw up to
   2 x 31 units from the outputs, and a servo through the bleed with a plain OTA (two stages in the loop)
   had too little loop gain. Fix: a gain stage between the OTA and the bleed (NNg, NPg in
   spice/summer.sp).
2. **A replica loop with currents as vdd/R let the main tails drift against the DAC cells.** Cause: the
   cells' source voltage went with vdd while the flavour offset that should match it is fixed, and a
   density ratio between them added a term that grows with temperature. Fix: a Vt-difference reference
   (lvt diode against slvt at half density); the main tails and the cells copy its two branches at equal
   density and resistor, so every current goes as 1/R and the LSB in mV holds over R.
3. **rvt and slvt at equal density left the DAC cells no headroom at ss_hot_rlo.** Cause: the reference
   put too much voltage on the cells' resistors; at full code the cells' drain-source voltage collapsed
   and the steps shrank across the codes. Fix: lvt/slvt at half density (97 mV on the resistors at tt,
   spice/summer.sp), 5-fin tap pairs, 10-fin sign switches.
4. **The common-mode servo was offset at ss_hot_rlo.** Cause: the OTA's mirror runs on iref (fixed) and
   the gain stage on the reference (1/R), so at R x0.8 the gain stage's input sat above the mirror's
   level, divided only by the OTA's small gain at 105 C. Fix: OTA and gain-stage devices larger and at
   one density, 32 fins (see item 9).
5. **The servo rang after a supply step, and latched with a larger Miller capacitor.** Cause: the
   right-half-plane zero gm/C of the gain stage sat below the loop's crossing. Fix: 5 kohm in series with
   the 50 fF Miller capacitor, above the gain stage's 1/gm: after a +20 mV supply step in 10 ps the common
   mode is back within 2 mV in 0.4 to 1.2 ns over the five corners (build/dev/summer/r2 `loopF2.sp`).
6. **The bias reference started slowly.** Cause: a 4 Mohm start-up resistor and 100 fF on vb. Fix:
   1 Mohm and no capacitor on vb: after a 1 ns ramp of vdd and iref the output common mode is within
   0.5 mV of its final value by 5 ns at all five corners (build/dev/summer/r2 `pu.sp`). The start-up
   current lifts the main tails by about 5 % (spice/summer.sp), not the cells.
7. **At input common mode 0.45 V the bleed ran out at ss_cold and ss_hot_rlo.** Cause: the main tails
   sit near the edge of saturation there and lose current. Fix: 140 tail fins (from 118), so that the
   tails exceed the loads' current at every corner and input common mode; an slvt main pair, tried
   instead, cost gain at ss_hot_rlo.
8. **The gain fell at ss_hot_rlo with 0.55 V of input common mode.** Cause: the 12-fin lvt bleed went
   into triode at its largest current, and its output resistance fell. Fix: 20 fins: gain 0.833 there
   (`cd benches && python3 meas_summer.py --corner ss_hot_rlo --dir
   ../build/dev/summer/r2/meas/ss_hot_rlo`).
9. **The servo's offset under mismatch was too large** (16-fin OTA pair and mirror, 0.6 divider).
   Cause: the input devices' threshold mismatch, little divided. Fix: 32 fins and a 0.7 divider: the
   output common mode is off 5/7 vdd by 5.3 mV rms at tt over 16 fixed seeds (build/dev/summer/r2
   `mc/mc.py`).
10. **One DAC step came out short at ff_cold.** Cause: the operating point at code 4 stopped off the
    solution at the default reltol 1e-3 (the servo and the reference make it sensitive). Fix: reltol 1e-4
    in the DAC deck (benches/meas_summer.py) and in benches/summer_ac.sp: steps 1.430 to 1.540 mV at
    ff_cold (`meas_summer.py --corner ff_cold`, as in item 8).
11. **meas_summer.run_checked voided a good run.** Cause: one operating point warned of a singular
    matrix, its gmin stepping failed and source stepping completed it, and the filter stopped at the
    first "stepping failed". Fix: a singular matrix passes when the same operating point then reports a
    gmin or source stepping completed; a source stepping that failed still voids the run.
12. **The output pole dropped with 6-fin tap pairs, 12-fin sign switches and 1.8 kohm loads.** Cause:
    without the dump the output resistance rose, and at low codes the tap pairs sit in triode, so the
    outputs see the tap tails. Fix: 1.4 kohm loads with more tail current, 5-fin tap pairs, 10-fin sign
    switches: summer_pole_ghz 19.3 to 37.5 over the five corners, 26.3 at tt, target >= 16
    (`meas_summer.py`, as in item 8).
13. **PMOS instances named P... did not load.** Cause: OSDI instances must start with N. Fix: NP...
    names.
14. **Singular-matrix warnings voided runs.** Cause: a plain first Newton step from all-zero voltages
    meets nodes whose devices give no conductance yet (their internal nodes). Fix: `.options rshunt=1e9
    noopiter` in every summer deck, and operating-point loops instead of `.dc` sweeps.
15. **A `.dc` sweep over the codes did not converge.** Cause: one swept voltage decoded into bits
    changes the bits abruptly between points. Fix: one operating point per code.
16. **The round-1 summer compressed over +-250 mV** (slvt pair, no bleed). Cause: at +125 mV on a gate
    its source rises while its drain falls, so the device enters triode, and the tail current times R was
    capped by the load drop. Fix: an lvt pair and the PMOS bleed, then lower loads with more current:
    summer_lin250 0.920 to 0.947 over the five corners (`meas_summer.py`, as in item 8).
17. **One-fin DAC cells were not monotonic under mismatch** (round 1). Cause: undegenerated cells in weak
    inversion. Fix: one multi-fin device a bit, 2 fins a unit over 97 mV of source resistor: all 16 seeds
    monotonic at tt, least step 0.31 mV (build/dev/summer/r2 `mc/mc.py`).
18. **summer_ma counted iref twice** (round-1 bench). Cause: iref's source already hangs on vdd. Fix:
    `-i(vdd)` alone.
19. **An AC read gave d2 a load far above what a switching edge sees.** Cause: a small-signal read on a
    switching pair. Fix: the decision nets' load is taken from the charge over a full-swing edge.

20. **The operating point failed at ss_cold once junction geometry was in** ("trouble with node iref0",
    run build/dev/front/base_jct/ss_cold/summer). Cause: the ideal 20 uA source was the common-mode
    servo's tail, with 0.13 V of headroom at 0.665 V. Fix: an NMOS-input servo with a transistor tail, a
    copy of the bias block's current: 0.30 to 0.37 V of drain-source over the corners.
21. **Junction capacitance slowed the tap step and took the output's bandwidth** (19.8 ps at tt, 29.3
    at ff_cold; summer_g8_db -0.61 to -1.43 dB at tt). Cause: 64 fins of drain on each output, and some
    160 fins on each tap's network, which the outputs see through the triode tap device at low codes and
    which the cells must charge when a decision switches. Fix: the bit switches under the cells'
    resistors (half of t2's capacitance), 4-fin tap pairs, a 14-fin slvt bleed, 1.1 kohm loads with
    every current 1.26 times larger (doc/notes/summer.md).
22. **With a real mux-latch on the decisions the tap step missed its budget** (24.0 ps at tt with the
    previous summer). Cause: the slow top of d's rising edge. Fix: item 21's changes: 17.7 ps at tt, 21.8
    ps at ss_hot.
23. **Sign by transmission gates at the tap pairs' gates was tried and dropped**: the best AC figures,
    but 27.5 ps at ss_hot (the gates load the decision nets and add delay).
24. **The larger currents starved the main tails at ss_hot_rlo** (sources at 0.067 V, common mode 6 mV
    high at code 0, DAC step down to 0.79 mV). Fix: 32-fin main pair, 14-fin sign switches. An slvt main
    pair, tried instead, cost gain (0.82 at ss_hot_rlo): the tails' margin then flows in the bleeds.
25. **A 12-fin bleed shrank the tap step** (79.4 against 83.7 mV at ss_hot): the bleed in triode at full
    code. Fix: 14 fins slvt.
26. **Under mismatch one summer's servo ran out of range.** In the mismatch bench's seed pine, summer 0
    turned its bleed fully off and its output common mode still sat 58, 36 and 62 mV above 5/7 vdd at tt,
    ss_hot_rlo and ff_cold, and the thresholds of its slicers at the trained h1 code fell 3.1 to 4.9 mV
    short (`signoff sim` of the mismatch bench on commit f92b04e, doc/notes/mismatch.md, Findings).
    Cause: a 2.7-sigma draw on the 8-fin output device of the summers' reference mirror lowers the
    tails' gate by 30 mV, and the tails carry only about 15 uA more than the loads need. Fix: not made
    yet (a larger reference mirror, or more servo range); listed in signoff/pending.

## Bias block (doc/notes/bias.md)

The receiver's reference current, 20 uA nominal into the CTLE and each summer, 11 devices; no failure
met. Its current spreads from 14.7 to 26.9 uA over the corners, mostly with rscale (a Vt difference over
a resistor). A power-up test deck first held vcm at 0 V: its transient from zero started the driver's
100 nF coupling capacitors at 0 V, so the pads pulled vcm to ground for microseconds. Cause: the test, not
the design. Fix: the power-up deck drives the pads through 50 ohm from 5/7 vdd.

## Slicer: StrongARM, threshold DAC, trim DAC (doc/notes/slicer.md)

1. **A NAND SR latch on ra/rb gave the StrongARM memory of its last decision.** Cause: the latch's gates
   on ra/rb loaded them by the state they held. Fix: two equal inverters between ra/rb and the latch
   (spice/strongarm.sp).
2. **A NOR2 SR latch after the inverters was too slow at ss_hot_rlo.** Cause: the latch's own delay.
   Fix: cross-coupled inverters set and reset by 6-fin NMOS, then sizing: sa_clk_q_ps 26.1 at ss_hot_rlo
   against 40 (`python3 benches/meas_slicer.py --corner ss_hot_rlo --aperture --table`).
3. **The threshold gain k fell when thp/thn sat below the inputs' common mode.** Cause: each decision
   starts with the pairs partly in subthreshold, where their current ratio goes exponentially with the
   gate difference. Fix: round 1 a servo on thp/thn's common mode; now both DACs set it at the summer's
   5/7 vdd by a resistor ratio: thr_cm_v 0.4744 to 0.5246 V over the corners (`meas_slicer.py`, item 2).
4. **With fixed currents the error DAC's top code did not fit.** Cause: the step went as R, so h1's LSB
   at R x0.8 asked for more swing at R x1.2 than the nodes have. Fix: round 1 a servo made the unit go as
   1/R; now the step is a resistor ratio times vdd (U = 1.879e-3 vdd, spice/thrdac_network.sp): err_thr_max_mv
   437.9 to 483.3 over the corners, target >= 300 (`meas_slicer.py`, item 2).
5. **The first current-cell DACs gave a large offset under mismatch.** Cause: undegenerated
   subthreshold cells. Fix: round 1 source degeneration; now no current cells: the code-0 offset moves by
   under 0.003 mV and h1's gain error is 0.006 % rms at most, 16 seeds at tt and ss_hot_rlo
   (build/dev/slicer/r2 `mm/mm2.py`).
6. **Round-1 DAC troubles: servo offset and range, convergence under mismatch, `floor()` NaN.** Cause:
   the servo of the current-steering DACs, and a bench that decoded one code voltage into bits with
   `floor()` in B-sources (not-a-number at integer codes). Fix: the servo is gone with the resistive
   DACs, and benches/slicer_dac.sp sets each code bit from its own source, altered between points.
7. **2 ps time steps moved the StrongARM's trip points.** Cause: truncation error in the fast
   regeneration. Fix: every slicer transient steps at 1 ps (`.tran 1p` in benches/slicer_trip.sp,
   slicer_clkq.sp, slicer_aperture.sp).
8. **The bisection's reset was too weak** (dev bench). Cause: 0.2 mS on the 1 pF state is a 5 ns time
   constant, not 5 ps. Fix: 0.2 S (benches/slicer_trip.sp).
9. **Analyses ran twice.** Cause: a netlist `.tran` plus `run` in `.control` runs the analysis twice in
   batch mode. Fix: the decks carry their analysis in the netlist only.
10. **The first StrongARM twin left half-way decisions at the end of a bisection.** Cause: it decided
    within a 4 ps window. Fix: a master-slave twin that takes the input's side at clk's 50 % point
    (spice/behav/strongarm.sp).
11. **Current-steering DACs could not come down to 20 devices.** Cause: a cell that keeps the common mode
    fixed needs a mirror and two steering devices a bit, and a 2-device switched cell moves the common
    mode, and k with it, by half the code's step. Fix: voltage-mode resistor networks, one inverter a
    bit (the code input is the other half): thrdac 20 devices, trimdac 13 (`grep -c '^N'`).
12. **nmos sign switches would open at the error DAC's top codes.** Cause: there a node sits near vdd at
    ss, where an nmos with its gate at vdd is off. Fix: four lvt PMOS switches (24 fins in thrdac, 6 in
    trimdac) and one nmos with a 1 Mohm pull-up to invert s.
13. **A DC sweep over the codes gave wrong points, and an operating point could stop off the solution.**
    Cause: the ASAP7 devices' internal drain and source nodes sit behind 1 mohm (in bsimcmg.va), so
    Newton's voltage test at the default reltol 1e-3 passes with tens of uA of KCL error. Fix:
    benches/slicer_dac.sp solves one operating point per code with `.options noopiter reltol=1e-5`; all
    65 codes exact at every corner (`python3 benches/unaroll.py deck benches/slicer_dac.sp --corner C`).
14. **b0's step came out long when its pull-up was taken out of its resistor.** Cause: b0's path to the
    rails was then R through the pull-up but 0.9 R through the nmos. Fix: the R/10 pull-up in series and
    the resistor at full value; b0's step is 1.3 % of an LSB short by design (spice/thrdac_buffers.sp).
15. **A figure line split in two** ("no figure thn_24", a twin run at ff_cold). Cause: an ngspice note on
    stderr landed inside a figure line while the runner merged the two streams. Fix: slicer_dac.sp
    echoes every figure after the last operating point, and benches/spicerun.py now reads stdout and
    stderr apart.
16. **The whole receiver's plain `op` failed at ss_hot and ff_cold** (not-a-number from the model) in a
    check deck with the new thrdac. Cause: not the DAC's: a 0.01 % change of one resistor moved the
    failure. Fix: none in the DAC (the 20-device thrdac is kept); the lane uses optran (Lane and benches,
    items 3 and 4), with which every slicer's thp - thn is within 0.18 mV of the DC tables at all five
    corners (build/dev/slicer/r2 `rxop/mk2.py`).

17. **The DAC bench counted power the lane does not draw.** `benches/slicer_dac.sp` still pushed 20 uA
    into each DAC's iref port after the DACs became resistor networks that use no bias, so `dac_uw`
    included about 28 uW of it. Fix: the bench ties iref to ground, as slice.sp and errslice.sp tie it
    to vss (dac_idd_ua 36.0 uA at tt, a dev run of benches/slicer_dac.sp).

18. **The junction areas slowed the StrongARM by 42 %** (clock to SR output 19.5 -> 27.7 ps at tt,
    26.1 -> 37.5 ps at ss_hot; `benches/unaroll.py blocks` on commit 73bf239, build/dev/slicer/
    base_blocks_tt, and its slicer part at ss_hot, build/dev/slicer/base_ss_hot), and with its real load
    (the mux-latch's 5/5-fin slvt input inverter instead of an old AOI22 stand-in of 2/2 lvt fins) and
    its real clock it reached 39.2 ps at ss_hot against 40. Cause: the SR latch's second output rises
    through its 3-fin lvt pmos only after the other has fallen (11.5 ps of the 39.2), and every stage
    now carries its own drains. Fix: the SR latch and its buffers in slvt, 4/8 and 3/5 fins: 33.7 ps at
    ss_hot, 31.1 at ss_cold (build/dev/slicer/r1-C, doc/notes/slicer.md).
19. **h1 depended on the register's drive.** The DACs' node-a resistors hung on the code pins, so a pin
    carried reference current (about 20 uA on h1_5, which feeds eight thrdacs) and the register's
    output resistance entered the bit weights. Fix: each code bit buffered inside thrdac and trimdac
    on their own supply (stage 1 to node b, stage 2 to node a; an nmos with an R/10 pull-up where that
    draws at most 3.3 uA). The h1 rows are measured with 1 kohm in series with every code pin
    (`benches/slicer_dac.sp`). Devices: thrdac 20 -> 33, trimdac 13 -> 21, the lane's rx 1,061 ->
    1,250.
20. **The buffered DAC's code-0 threshold moved with the corner**: 0.18 mV at tt, 0.94 mV at ss_hot_rlo
    at the nodes (1.4 mV at the slicer input against the 2 mV row; `benches/slicer_dac.sp`,
    build/dev/slicer/dac1-C). Cause: node a now also sits behind on-resistances, which do not follow
    rscale; at code 0 all of a's bits are low and all of b's high, so the two errors add (5/7 and 2/7 of
    them) instead of one. Fix: four times the fins in the CMOS stages (b7: 64/96): 0.06 and 0.27 mV
    (build/dev/slicer/dac2-C); the worst h1_zero over the corners is now 0.50 mV (ss_hot_rlo).
21. **The eight h1 DACs' code buffers were 15 % of the lane's devices.** Each h1 thrdac (two a slice)
    buffered its six code bits itself: 28 of its 33 devices, static in service, the same code in all
    eight, and each costs the lane's matrix loading at every Newton iteration (Lane and benches, item
    6). Fix: the DAC split at its rails into `thrdac_network` (5 devices, one a StrongARM) and
    `thrdac_buffers` (28, its fins and pull-ups scaled by `networks`, so each network sees the
    on-resistance of a set of its own); rx.sp drives the eight h1 networks from one set, and the error
    slicer's thrdac (`thrdac.sp`) keeps a set of its own. rx 1,278 -> 1,082 devices. The h1, error
    threshold and trim figures moved by at most 0.03 mV at tt and ss_hot_rlo, train_cycles and
    eye_width_ui not at all, nor the lane's eye, errors and energy; the lane's transient took 7 to 13 %
    less CPU (812 s against 874 and 932, two pairs of `python3 benches/unaroll.py lane --corner tt` on
    commits 654065f and 6bdea7b, build/dev/{base,new}-lane{,2}-tt). What the shared rails cost: a route
    budget of 10 ohm on the two tied-off bits' rails, which carry up to 77 uA (0.25 mV at the nodes
    with the others' 100 ohm), and 0.3 uV of kickback from one network to another
    (spice/thrdac_buffers.sp; doc/notes/slicer.md, round 4).
22. **The error slicer's SR latch was set and reset together** (design review L6): runts on e and eb at
    ss_hot_rlo (worst 124 mV, lane on commit e893491). Cause: near its threshold, where the error slicer
    decides by design, the StrongARM stands at its balance (ra = rb = 0.29 V at ss_hot_rlo), below the
    switching level of the 3/5-fin buffer inverters, so ia and ib rose together to 0.55 V and drove set
    and reset at once. Fix: the error slicer's inverters at 3/2 fins (instance parameters of strongarm),
    switching below the balance; the lane prints err_runt_mv and err_resolve_ps, rows error_slicer_runt
    and error_slicer_resolve (doc/notes/slicer.md, round 5). 6/3 fins, tried first, stalled ngspice's
    transient at a reset of the error slicer at tt (and any nmos of 4 fins or more), in a deck whose
    phases ran; the cause inside ngspice was not found.

## Digital blocks (mux-latch, demux, clock buffers)

Condensed from doc/notes/digital.md (figures there name their runs, `build/dev/digital/r3`).

1. **The first mux was too slow.** An AOI22 mux, pass-gate latch and inverter driver (five stages on
   sel -> d) gave sel -> d 43 ps and clk -> d 33 ps at ss_cold. Fix: the clocked output driver is the
   latch (clk -> d one stage) and a pass-gate mux on inverted data; the timed path is slvt. The rework
   (26 devices) gives sel -> d 26.3 ps at ss_hot: still over its 20 ps budget (signoff/pending).
2. **Keeper fights stalled latch writes.** A 1-fin lvt keeper against a 1+1-fin lvt pass gate stalled
   the write half way; 1+1 fins of slvt against an rvt keeper gave clock to q 51 to 63 ps at the slow
   corners. Cause: the write path barely stronger than the keeper. Fix: a 1-fin rvt keeper against
   2+2 fins of slvt (1+1 on the input flops' masters): clock to q 29 to 38 ps at the slow corners.
3. **A latch with an nmos write pass and a pmos hold pass made the operating point singular.** A node
   written or held through one device ends where that device stops conducting. Fix: a CMOS pass gate
   writes and an inverter holds, so every node is driven at DC in either clock state.
4. **Dynamic C2MOS flops gave not-a-number at tt** (converged only with rshunt). Cause: floating dynamic
   nodes. Fix: static latches (dmx_lat).
5. **The first demux's enable flops missed at ss_cold.** clkb as the enable of flops on ck180 changed
   only 30 ps before their edges. Fix: no enables; the first nibble is taken from the phase flops on
   clkb's falling edge.
6. **"singular matrix" in the flop bench's operating point at ss_cold.** Each closed latch has three DC
   solutions and Newton from 0 V can cross the metastable one. Fix: `.option noopiter` in the digital
   benches (straight to gmin stepping).
7. **The capture bench did not catch the planted wrong edge at first.** Its PRBS never moved d0 early
   in the checked window. Fix: the speculative pair always disagrees (seed 0110101), so each slice's d
   changes as its latch opens; the planted d0-on-ck90 patch gives -13.6 ps at tt.
8. **The first planted bug (d0 captured on ck0) was not a failing edge**: ck0 opens d0's own mux-latch,
   which holds d0 for clk -> d (12.8 ps of hold slack). Fix: the planted fault captures on ck90.
9. **The word clock clkw did not toggle after the rework**, at four of the five corners (one edge in
   2.75 ns), and no bench saw it: the byte check read only q and eq. Cause: clkwb's 1-fin pmos lost to
   the divider master's keeper through the pass gate. Fix: `Nwp` has 2 fins, and the byte check (so
   demux_ok, the capture check and the lane) now requires clkw to toggle on every falling edge of clkb
   (capture check at tt, ss_hot, ss_cold, ff_cold: demux_ok = 1, dev runs of benches/capture_check.py).
10. **The mux and capture benches loaded d and db with 4-fin tap gates** after the summer's tap pairs
    had become 5-fin in its rework, so sel -> d read light. Fix: 5-fin gates (capture.sp: one 20-fin
    device); sel -> d at ss_hot went from 26.3 to 26.6 ps (doc/notes/digital.md, a dev run of the mux bench at ss_hot).
11. **The capture parser could not place the demux twin's falling-edge captures.** It knew clkbb only as
    a transistor inverter on clkb, and the twin makes clkbb with a B source. Fix:
    `meas_digital.captures` also takes a flop whose complement clock pin is clkb as a capture on clkb's
    falling edge (a dev run of the capture check: demux_ok = 1 with both twins).

12. **The junction areas put the mux-latch over its latch budget**: clk -> d 7.3 -> 10.4 ps at tt and
    9.5 -> 14.4 ps at ss_hot against 10 (build/dev/slicer/base_blocks_tt, base_ss_hot). Cause: a drain
    now draws about as much charge as a gate (0.042 against 0.044 fF a fin, slvt, ss_hot; 0.012 fF
    without the geometry), which added the driver's own 31 fins of drain (1.3 fF) and its loads'
    pass-gate junctions to d's 5 fF, and slowed the local clkb inverter with them. Fix: driver 42/30 fins, clkb inverter 28/4, db's inverter 4/5: 8.6 ps at
    ss_hot, 8.2 at ss_cold (build/dev/slicer/r1-C). sel -> d (39.3 ps at ss_hot) stays over its
    budget, listed in signoff/pending.
13. **With the decisions from their real drivers the capture slack fell to 2.6 ps at ss_hot**
    (capture_check, build/dev/slicer/cap1-ss_hot). Cause: the input flops' masters (1+1-fin pass gate,
    1/2-fin inverter) needed 47 ps of setup with the junctions and the decision nets' slower edges.
    Fix: 2+2-fin pass gates and 2/3-fin inverters on the input flops' masters: setup 25 ps, slack
    22.6 ps (19.7 ps at pair_wire = 2).
14. **The larger mux clock pin slowed the phases' edges** to 12.9 ps at ss_hot against 15. Fix: clock
    buffer 4/6 + 16/24 fins (from 3/5 + 12/18): 11.1 ps.
15. **Held decision nets sagged when a demux flop opened onto them** (design review L5): d2 and d3 up to
    82 and 80 mV off their rails for about 30 ps at ss_hot_rlo (lane, commit e893491). Cause: the flops
    that take d2 and d3 open their masters at clkb's edges while d2 and d3 are held, and a master holding
    the other bit keeps it through its keeper, drawing from d against the mux's 1-fin keeper (as in
    item 9). Fed from ideal copies, d2 and d3 moved 24 to 26 mV, as d0 and d1 do. Fix: the keeper at
    pmos 5 fins, nmos 3 (clk -> d 9.42 ps at ss_hot against 10; sel -> d, over its budget, 2.3 ps
    longer; 3+3 fins left 69 mV at tt); the lane prints held_sag_mv, row held_nets (doc/notes/digital.md,
    round 4).
16. **A held-low decision net rose 65.1 mV at a crossed corner**, against the row held_nets' 65: d3 at
    ff_cold_rhi_chi (ff, 0 C, 0.735 V, high R and C), where the flops' masters fight the keeper hardest
    (`signoff sim signoff/unaroll.toml lane --corner ff_cold --at cscale=1.1` on commit aa04b1b with the
    channel fix of the next section's item 6). Cause: the keeper's 3-fin nmos, sized at the slow corners.
    Fix: nmos 4 fins: 58.3 mV there (build/dev/lane-kn4-ffc11; 58.26 in the CI run of commit 3414c52),
    clk -> d 9.79 ps at ss_hot against its 10 ps budget (9.42 before), sel -> d 41.59 ps (41.58). Row
    held_nets_crossed holds the lane's held_sag_mv at that crossing.

## Measurement code (doc/notes/meas.md)

1. **Left-rectangle integration passed the energy test.** Cause: a symmetric triangle on a uniform grid
   makes the rectangle rule's errors cancel. Fix: the test's current pulse rises in 5 ps and falls in
   15 ps on an irregular 7.3 ps grid (`energy_known`, meas/tests/selftest.cpp).
2. **Dropping the interpolation passed the eye test.** Cause: every sample lay on a flat top, then on a
   ramp that ran the same way for every bit, so the error was a common shift that cancels in
   min(1s) - max(0s). Fix: each bit's value is reached only mid-ramp, and the ramp's direction follows
   the bit (`eye_known_height`).
3. **Taking the first crossing for latency passed.** Cause: the test data had one crossing per edge.
   Fix: one byte's q0 glitches 60 ps before its edge (`latency_known`). With items 1 to 3 each of 19
   injected bugs fails at least one test (build/dev/meas/mutate.sh, log mutate_final.log).
4. **The wave reader refused underflow as junk.** Cause: strtod sets ERANGE for a denormal such as
   1e-320, which ngspice can print for a node near zero. Fix: only a non-finite value is refused
   (meas/src/wave.cpp).
5. **A data crossing exactly at a clock edge counted against setup only.** Cause: the crossing was given
   to one side of the edge. Fix: it counts against both setup and hold, which is conservative
   (`slack_known` holds one).
6. **The lane's spec did not fit the meas interface.** benches/lane.py gave no `t_stop_ps` (errors and
   latency fail without it) and wrote `i(vdd)`, negative while the source supplies the lane (energy
   fails: "not a positive charge"). Fix, as benches/lane.py has it now: `t_stop_ps` from the deck's stop
   time, and `let ivdd = -i(vdd)` before `wrdata`, with `ivdd = ivdd` in the spec.
7. **A glitching clock passed the eye tests.** Taking the first of several rising crossings near one bit
   left every test passing, because no test clock crossed twice. Fix: `eye_glitching_clock_fails`
   (meas/tests/selftest.cpp); with it each of 13 injected bugs in the eye and pattern code fails at least
   one test (build/dev/meas/mutate2.py, log mutate2.log).

## Logic (rtl/, doc/training.md)

Found with the unit tests of `tb/unit/` and with Yosys on generic gates. The sweep runs named here are
`tb/unit/training_tb.sv` with its parameters overridden (`iverilog -P training_tb.NAME=VALUE`, the
settings in `build/dev/sweep/commands.txt`), not part of `make test`.

1. **Adaptation never finished at low noise.** On the toy lane with 1 mV and 0.5 mV rms noise at a 2 mV
   threshold step, the logic of commit a26977e ended in FAILED with `adapt_fail` at the adaptation
   time-out (40,484 word clocks); with 2 and 5 mV it trained. A 250 mV cursor at a 1.6 mV step trained
   only after 37,860 word clocks. Cause: a level lay between two codes (T- at 118.75 codes in the 1.6 mV
   run) with noise small against the step. At either code three quarters or more of the samples fell on
   one side, so the
   accumulator left its dead zone at both and the loop stepped to and fro; the done test, every
   accumulator inside its dead zone for eight windows, was not met. Fix: a loop that steps back over its
   last step counts as steady. On commit d3af8e5 the same runs trained in 4,836 (0.5 mV), 4,708 (1 mV) and
   9,060 word clocks (250 mV at 1.6 mV), and all 21 checks of each passed (build/dev/sweep).
2. **A path of 61 gates from the window counter to an accumulator.** Cause: the block's position was
   compared, subtracted and compared again (12 bits) to decide whether a word counts, in the same word
   clock as the accumulator's add, and the end of the window ran compare, add, subtract and compare into
   the codes. Fix: down-counters give the block's end and blanking from registers; the word's samples pass
   a register stage before the add; the steps pass three register stages in the last five words of each
   block, which are not sampled.
3. **A path of 48 gates through the PRBS error count.** Cause: the count saturated on the carry out of its
   33-bit add, so every bit waited for the whole carry, after a 16-bit population count in the same word
   clock. Fix: the population count has its own stage, and the count stops when its top 27 bits are all
   ones. The longest path is now 28 gates (the adaptation timer into the next state), from `synth
   -flatten` and `abc` on two-input gates.
4. **Icarus 13 could not read the generated register block.** peakrdl-regblock writes its hardware
   interface as unpacked structs, which Icarus does not support ("sorry: Unpacked structs not supported").
   Fix: the reset and unit tests have Yosys (`read_slang`, `proc`) write the block and its wrapper
   `rtl/registers.sv` as plain Verilog; the hand-written modules are simulated as written.
5. **The first reset test failed every check on known outputs.** Cause: Icarus 13's `$isunknown` of a
   concatenation that holds a packed array returns 1 when every bit is known. Fix: the test assigns the
   outputs to one flat vector and checks that; a flop changed to synchronous reset makes it fail at
   power-up with the clock stopped.
6. **The first PRBS unit test counted errors from a correct checker.** Cause: the test held its word for
   a few clocks between checks, which repeats bits of the stream. Fix: the pattern runs on while the test
   waits; with a self-synchronising count substituted for the locked one, the test fails (14 errors
   counted for 6 injected).

7. **The taps stopped short at tt.** On the tt fit file (`build/lane-tt` of `make lane` on commit 73bf239;
   CTLE code 7, 1 mV rms noise) the logic stopped h2 and h3 at -5 to -7 and -2 to -3 where the pulse asks
   for -8 and -3; at -5 and -2 the inner eye is 332.2 mV against 341.5 mV at -8 and -3 (same h1). Cause:
   the uncancelled precursor (9.9 mV at slice 0) and the residual taps decide the sign of almost every
   error sample, so a residual h2 of a few millivolts moves only the few samples near the level, and a tap
   accumulator of about 100 samples no longer left the dead zone of 32. Fix: `dead_zones.tap` 16 (reset
   value in `rtl/regs.rdl`). Eight noise seeds each at tt and ss_hot_rlo, 1 mV rms, the logic bench's loop
   with the dead zone and block length written before start (dev program `build/dev/sweep.cpp` on commit
   54e7ece, results `build/dev/dz_*.txt`): at tt with 32, h2 -5 to -7 and h3 -2 or -3 at TRAINED, inner eye
   332.2 to 338.4 mV (mean 336.1), TRAINED at 6,380 to 6,764 word clocks; with 16, h2 -7 or -8 and h3 -2 to
   -4, 338.4 to 341.5 mV (mean 338.8), TRAINED at 5,586 to 7,404; at ss_hot_rlo (the pulse asks for -1 and
   0) both give 0 or -1. At 2 and 5 mV rms, four seeds each, every run with 16 trained with no flag. A dead
   zone of 12 or 8 dithered more in TRAINED, 0 never met the done test; blocks of 128 word clocks with 32
   reached -7 or -8 too but doubled the training time (10,578 to 11,116 word clocks).
8. **h1 two codes above the pulse at tt (open).** The logic bench's `training_tt` fails its h1 check: h1 22
   where the pulse asks for 20 (the code nearest the four slices' mean h1, 40.1 mV), which costs 6.5 mV of
   inner eye at the pulse's taps (348.0 mV at h1 20, 341.5 mV at 22, `unaroll_model eye`). T+ and T- sit
   where their samples put them (132 and 88, within 0.9 mV of their samples' medians), so the loops are
   right; the arithmetic is not. Causes: h1 = (T+ - T-)/2 is taken in codes, which assumes that the error
   threshold's step is the same at T+ and T-, and it is not: 1.78 mV a code at 132 against 2.00 at 88 (the
   error DAC reads 459.8 mV at code 255 against 510 for its low-code step), so 44 codes hold 84.2 mV and the
   h1 DAC gives 42.1 mV at code 21, not 22. And the error slicer sees slice 0 only, whose h1 is 42.2 mV
   while the four slices' mean is 40.1 (slice 1: 37.7). Fix: open. It needs either an error DAC linear to
   the code of T+ at the largest cursor, or an h1 that the logic measures in the h1 DAC's own unit (for
   example a loop that sets h1 from the P slicers' decisions); neither is a small change.

9. **Training failed wherever T- lay above T+.** With a first post-cursor at or below zero at the
   instant, the logic ended in FAILED with `adapt_fail` and h1 63. On the blocks bench's fit files of
   commit 8527f00 (`python3 benches/unaroll.py blocks --corner C --dir build/dev/before-blocks-C`) only
   codes 0 to 3 trained at tt and ff_cold, and 0 to 2, 6 and 7 at ss_cold, and training from reset at the
   reset code 5 failed at tt and ff_cold. Cause: in `lms_adapt.sv` the sign-extending concatenations of
   h1 = (T+ - T- + 1)/2 are unsigned, so the expression was evaluated unsigned and `>>>` shifted in a zero;
   a negative difference read 2046 or 2047 and was clamped to 63, the rail. The sweep keeps the widest
   trained eye, so those codes dropped out quietly, and we had read them as over-equalised. Fix: both
   levels size-cast to 12 bits, which keeps them signed. On commit 4f03e88 every code trains at every corner and training from reset
   takes 2,784 to 6,624 word clocks with no flag (`build/dev/blocks-C`); `tb/unit/lms_adapt_tb.sv`, the
   model test `train_negative_h1`, the logic bench's `negative_first_post_cursor` and the rows
   `codes_trained` and `reset_code_train_flags` failed before the fix and pass after it. The size casts
   that replaced the first fix's `$signed` concatenations give the same h1 at all 261,121 level pairs (a
   one-off Icarus check, build/dev/h1check) and the same sweep on the CI run's fit files.
10. **The first `lms_adapt_tb` did not build under `make rtl-unit`.** It forced the engine's levels with
   `force` from a loop variable, and Icarus 13 warns ("sorry: procedural continuous assignments are not yet
   fully supported"), which the Makefile's Icarus rule fails on. Fix: the grid writes the levels into the
   engine with run low, where no window ends and nothing else writes them.

11. **CTLE code 0 did not train at two crossed corners** (ff_hot_rlo_clo and ff_cold_rlo_clo,
   doc/crossed-corners.md; the blocks bench there on commit 3414c52): adapt_fail, codes_trained 7.
   Cause: with no peaking and the least DC gain, T+ + T- settles at 38 codes, under twice the least data
   level (20 codes), so no window counts towards done. That is the least level's purpose; the ISI-only eye
   at code 0 there is 27.3 mV. Not mended: a lower least level would also train the lane of the planted
   termination slip. The model chooses code 5 at both. Listed on signoff/pending (crossed_code0_level).

## Model (model/, benches/fits.py, doc/model.md)

The runs named are the tt lane `build/lane-tt` of `make lane` on commit 73bf239 and the model's runs on its
fit file; the dev scripts and their outputs are in `build/dev` (not committed).

1. **Four poles left 0.56 % of the pulse at code 1.** With junction capacitance on every transistor,
   a four-pole, three-zero chain fitted the lane's AC to 0.10 to 0.16 % of the pulse's peak at codes 0 and
   2 to 7 and to 0.56 % at code 1; on the lane run before junction capacitance four poles had given 0.02 to
   0.09 %. Fix: five poles and four zeros, 0.05 to 0.12 % at every code (`benches/fits.py`, POLES).
2. **One pad pulse for every code cost 0.2 % of the slicer pulse.** The pad pulses of the eight CTLE codes
   differ by up to 0.20 % of their peak (the CTLE's input loads the pad differently at each code), and the
   chain fitted to one code's ratio of summer to pad, driven by the mean pad pulse, missed the measured
   slicer pulse by up to 0.23 %. Fix: the fit file holds the pad pulse of each code.
3. **The lane's pulse stands on a -0.02 % floor.** The inverse FFT of the AC run's 50 MHz grid takes its
   DC bin from the real part of the first point, 2 % below its magnitude (the channel's delay turns its
   phase), and spreads the difference over the 20 ns period: every cursor reads 0.02 % of the peak low,
   about 6 mV over 300 cursors of one sign. Fix: `fits.py` takes off the level that each pulse shows
   before it arrives. The lane's own pulse (`lane.pulse_ac`) keeps the floor; over the few cursors its eye
   estimate reads it is negligible.
4. **The first model ran 7 Mbit a CPU-second without the logic.** Cause: the cursor sums came from tables
   of every byte of the bit window, 80 kB of doubles a slice for the samples and as much for the slopes,
   which missed the first-level cache at every lookup. Fix: tables of every nibble in single precision
   (9 kB in all) with two running sums, and the slope over the first 16 post-cursors only: 8 to 16 Mbit a
   CPU-second (noise and jitter on, and off).
5. **The small-signal model reads 35 to 40 % above the transistors.** The replay of the tt lane (CTLE 7, h1
   22, h2 -8, h3 -3, the lane's bits and instant) gives an inner eye of 353.9 mV against the lane's
   252.4 mV, and of the ss_hot_rlo lane 203.6 mV against 150.5 mV.
   Cause: the chain's compression and the StrongARMs' kickback at the aperture are not in the fit file
   (their benches are not built); a regression of the lane's summer outputs on the model's samples finds
   0.83 of the small-signal level near zero and 0.76 at 300 mV. Fix: open. The fit file carries both
   (`compression`, `kick`), `fits.py` fits them from the tables `doc/model.md` asks of the benches, and
   with values from that regression the replay comes within 6 % (a check of the model's form, fitted to
   the same run). Now: the compression and kickback benches (meas_model) feed the lane's own fit file,
   and the lane on the codes the logic trains on it agrees within 5.1 % at tt and 5.6 % at ss_hot_rlo
   (doc/model.md, Results, the agreement with the transistor lane).
6. **The model's latency was one word clock longer than asked.** `--latency 3` first put three words in
   the pipe between the slicers and the logic; `doc/training.md` counts L from the code change to the
   first word register holding only new samples, which the pipe of three made 4. Found on reading that
   definition against the harness. Fix: L - 1 words in the pipe. A dev check in manual mode (h1 stepped
   from 0 to 63 with the P slicers forced, the word register read each word clock) then read all zeros
   3 word clocks after the change at L = 3, and 1 at L = 1.
7. **The error threshold's table came from the h1 table**, so a wrong wire of the error slicer's DAC
   could not show in the model (design review R6). Fix: the blocks bench solves the error slicer as rx
   has it (benches/errslice_dac.sp), thp - thn at code 0 and at each bit alone, and the table is the
   code-0 level plus the steps of the bits set, through the StrongARM's trip curve
   (`meas_slicer.err_table`). The sum misses code 255 solved whole by 0.3 to 1.8 mV at the slicer input
   over the corners (err_sum_miss_mv, build/dev/so/blocks-C). With the top bit tied to vdd
   (tests/cases/r6_stuck_threshold_bit.patch, on a patched copy of commit a5caef2, `signoff sim
   signoff/unaroll.toml blocks --corner tt`, build/dev/fault-r6) the error threshold at code 0 reads
   280.4 mV, the error slicer's calibration fails at every CTLE code (cal_fail = 256), and the bench
   prints train_flags = 1 and no train_cycles or eye_width_ui: the rows train_flags, train_time and
   eye_width fail. On the clean commit the same command gives train_flags 0 (build/dev/so/blocks-tt).
8. **The N slicers took the P slicers' h1 table.** Fix: the fit file carries each side's own table
   (`fits.write`), from the same DAC solve and trip curve (meas_slicer).
9. **The logic bench held the logic to the linear pulse, and the compression bench swept the chain at DC.**
   On the fit files of commit 5bfc4ab the logic bench failed `training_tt` (h1 10 where its reference
   asked for 18) and `cold_to_hot` (h1 15 against 30). Causes: the reference (`find_centre`) took the
   code nearest the pulse's linear h1, but the logic's T+ and T- sit on the compressed and kicked levels,
   so a correct loop reaches h1 = G (f(c0 + h_1) - f(c0 - h_1))/2, 9 codes at tt on those files; and the
   compression came from a DC sweep at the pads, not from the lane's signal. The CTLE's gain at 8 GHz is
   three times its DC gain, so 300 mV at a summer takes 520 mV at the pads at DC against at most 330 mV in
   the lane; at 8 GHz the zero's capacitors take away the input pair's degeneration instead. A short
   measurement at tt (dev runs in build/dev/where: a DC sweep, and 48 bits of PRBS7 through driver,
   channel and rx at full and one-eighth amplitude, read at the sampling instants) placed the
   compression: the pads and the pair's gates stay linear (1.00), the voltage across the pair's
   degeneration is 0.85 of linear at the largest levels, the CTLE's output 0.86 and the summer's 0.82, so the CTLE's
   input pair compresses and the summer adds 5 %. At DC, for 250 mV at the summer: the degeneration 0.74,
   the CTLE's output 0.81, the summer 0.77. Fix: the references follow the lane's equations
   (`asked_codes` and `isi_eye_mv` in `model/src/eye.cpp`, doc/model.md, the sampling instant), tested by
   `asked_compressed` and `train_compressed`; and `meas_model.compression` reads the lane's first 36
   PRBS7 bits through driver, channel and rx at each sampling instant against the deck's own AC. With the
   new references alone the old files pass both cases (h1 10 against 9, 14 against 14). The DC curve was
   not the large overstatement it looked: at 300 mV of linear sample the lane's signal sees 0.805 at tt
   (DC fit 0.805), 0.737 at ss_hot (0.767), 0.763 at ss_hot_rlo (0.788), 0.831 at ss_cold (0.855) and
   0.817 at ff_cold (0.793); at 150 mV 0.963 against 0.944 at tt. The lane's own regression at tt (0.76
   at 300 mV over 0.83 at its smallest levels, Model item 5) implies less compression between those
   levels than this bench finds (0.81 over 0.96); the regression was on the lane run, with the clocks
   and the taps working, this bench has them stopped, and the difference is not explained yet. On the remade files
   (build/so/blocks-C) the logic bench passes all 14 cases.
