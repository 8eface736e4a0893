=====================
Unaroll design review
=====================

This is the project's record of the design reviews: every failing case found, how severe it is, what we
changed (or why nothing), the test, bench row or run that guards the repair, and where it stands. The
first review (R1 to R11) was held on the design before any circuit existed, the second (S1 to S4) on the
training rules and the demux's hand-over to the logic, the third (L1 to L11) on the first transistor lane,
and the fourth (C1 to C6) on the changes that the third brought in.

Row, bench and fault names are those of ``signoff/unaroll.toml`` and its locked limits; test names are
those of ``make test`` (the ctest cases of ``meas/`` and ``model/``, the project's checks in ``benches/``)
and of the logic bench (``make logic-bench``, ``doc/training.md``). A planted fault is a patch in
``tests/cases/`` that the sign-off applies to a copy of the project; the row it names must then fail.

Severity: *high* means that a binding row or the lane's function would fail unseen; *medium* that a
figure would be misread or a margin hidden; *low* that the project's documents or process were at fault.
Status: *built* means that the repair and its guard are in this tree; *open* says what is still needed,
and every open item also stands in ``signoff/pending``.

First review (R1 to R11)
========================

.. list-table::
   :header-rows: 1
   :widths: 5 22 22 25 7 19

   * - No.
     - Finding
     - Repair
     - Guard
     - Severity
     - Status
   * - R1
     - The four speculative muxes formed an unclocked ring: with h1 above half the cursor a held
       decision makes its mux an inverter, and a new decision ripples round to d[n-3] before bit n is
       sampled.
     - The mux is a latch, transparent for the 2 UI after its slice's phase edge and holding otherwise.
     - Bench ``ring`` (``benches/ring_check.py``), rows ``ring_hold`` and ``ring_decisions`` at every
       corner; fault ``r1_latch_transparent`` must fail the mux-latch's hold test
       (``benches/mux_hold.py`` at tt, in ``make test`` too).
     - high
     - built
   * - R2
     - The demux had no capture edge for slices 1 and 3, and the latency ignored edge quantisation.
     - All four phases reach the demux; each d_k is captured 2 UI after its sample, the first nibble is
       held, the byte register loads at b7 + 2 UI.
     - Rows ``capture_slack`` (lane), ``capture_slack_short`` and ``demux_bytes`` (bench ``capture``,
       pair_wire 1 and 2); the capture-edge check on the demux's netlist (``benches/demux_edges.py``,
       in ``make test``); fault ``r2_wrong_edge`` must fail that check.
     - high
     - built
   * - R3
     - Calibration could neither isolate each StrongARM nor null a live input.
     - Force inputs on the mux-latch (``frc``, ``fsel``); ``cal`` opens series switches from the pads
       and ties the CTLE's gates to vcm.
     - Bench ``cal``, row ``cal_isolation`` (PRBS31 at 0.8 Vppd on the pads, cal on); logic bench case
       ``calibration_pair_20mv`` (row ``logic_failures``).
     - high
     - built
   * - R4
     - The error threshold could not reach data level plus h1, and the trim's window contradicted
       itself.
     - Error threshold of 8 bits of the h1 unit and mechanism, linear to its top code; trim of sign and
       6 bits.
     - Rows ``err_thr_reach`` and ``trim_range`` (bench ``blocks``, every corner); model test
       ``error_threshold_reach`` (``make test``, a synthetic pulse at the smallest h1 step); logic bench
       case ``error_threshold_reach`` on the fit file of ss_hot_rlo, the corner of the least error step.
     - high
     - built: at ss_hot_rlo with T+ put near 250 mV, T+ settled at 247.7 mV against its samples'
       median of 250.1 mV, h1 one code above its optimum (``doc/training.md``, Results)
   * - R5
     - Fixed bias made the corners cancel the gain spread.
     - Five locked corners with both resistor extremes at the slow devices.
     - The recorded sweep of rscale 0.8 and 1.2 at each process and temperature
       (``benches/ctle_rsweep.py``, table in ``doc/notes/ctle.md``).
     - high
     - built
   * - R6
     - Adaptation could not meet its done test, and a time-out passed as trained.
     - Blanking after each threshold switch, steps on accumulated sign products with a dead zone, a
       rail or time-out raises ``adapt_fail`` and ends in FAILED; the model prints no training time
       unless trained.
     - Rows ``train_flags`` and ``train_time`` over 20 noise and jitter seeds at the chosen CTLE code
       (bench ``blocks``, every corner: the worst training time, the total of the flags); logic bench
       case ``latency3_noise``; fault ``r6_stuck_threshold_bit`` must fail ``train_flags``.
     - high
     - built: worst training time 6,397 to 8,330 word clocks over the seeds, no flag, at the five
       corners (``doc/model.md``, the blocks bench's seeds)
   * - R7
     - The wire-load study left the heaviest speculative wire, the decision net, undoubled.
     - ``pair_wire`` also scales the decision nets that a mux drives.
     - ``benches/wirecheck.py`` in ``make test``; fault ``r7_drop_pair_wire`` (its own command, which
       must print "does not double"); the lane prints ``tap2_loop_ps`` at both loads.
     - medium
     - built
   * - R8
     - The inner eye was undefined, and the lane's codes and sampling phase had no source.
     - The eye is the summer output at the StrongARM's measured aperture minus the selected threshold
       in millivolts, each slice at its own interpolated clock edge, the worst over +-2 ps; the codes are
       those the logic trains on the model, the instant the model's eye centre, the same in model and
       lane.
     - meas test ``eye_injected_threshold``; row ``model_agreement`` at every corner.
     - high
     - built: ``model_agreement`` 5.1 to 12.1 % at the five corners (lane bench, commit 70329b4,
       ``doc/model.md``, Results)
   * - R9
     - The summer's pole took back half of the CTLE's peaking, unseen by a peaking row on the bare CTLE.
     - Summer pole at 16 GHz or more; peaking measured with the CTLE loaded by its summers; the model
       fits the CTLE and summer as one chain.
     - Row ``rx_peaking`` (rx-level AC at every slicer input, every corner); row ``budget_tap_settle``.
     - high
     - built
   * - R10
     - The eye budget left nothing for the horizontal row, and DAC mirror mismatch went unseen.
     - Design target of 55 mVppd of ISI-only eye; threshold error at h1 near 100 mV from the mismatch
       bench; DAC gain error in the model.
     - The mismatch bench's threshold error; ``eye_width`` with the DAC gain error in the fit file.
     - high
     - partly met: the threshold error at the lane's trained h1 code after trim is at most 2.07 mV
       in the CI run of commit ae10627 (row ``thr_err_trained``, ``doc/notes/mismatch.md``); open: the
       error at h1 near 100 mV, and ``eye_width`` with the mismatch run's offsets and DAC gain errors
   * - R11
     - The compute did not fit the CI budget.
     - The mismatch loop as a bench of its own; faults aimed at short benches; the lane at 560 bits
       with a channel delay under 1 ns.
     - Row ``bits_checked`` at every corner; the CPU and wall time recorded for each whole run.
     - medium
     - met: the whole ``.ci/run`` on a clean clone of commit ae10627 took 124 CPU-minutes and 23.5
       minutes of wall on 8 cores, against 200 and 40, the mismatch bench included,
       ``bits_checked`` 508 at every corner (``doc/architecture.md``, Compute); the flow is not built
       yet

Second review (S1 to S4)
========================

.. list-table::
   :header-rows: 1
   :widths: 5 22 22 25 7 19

   * - No.
     - Finding
     - Repair
     - Guard
     - Severity
     - Status
   * - S1
     - An idle far end (all zeros, or 1010) could reach TRAINED with no PRBS error.
     - A window counts towards done only with enough qualifying samples for both levels, and TRAINED
       needs a least data level.
     - Logic bench cases ``idle_zeros`` and ``idle_1010`` (row ``logic_failures``); the idle and 1010
       checks of ``tb/unit/training_tb.sv`` (``make rtl-unit``).
     - high
     - built
   * - S2
     - The hand-over from the demux to the logic had no defined word-clock edge.
     - q and eq change just after clkb's rising edge; clkw toggles on clkb's falling edge, where the
       logic samples them.
     - Row ``handover`` (lane, every corner); row ``demux_bytes`` (clkw must toggle on every falling
       edge of clkb).
     - high
     - built
   * - S3
     - The codes froze at TRAINED, so a lane trained cold would lose its eye hot.
     - The loops keep running in TRAINED at a slower rate.
     - Logic bench case ``cold_to_hot`` on ``tests/cases/fits_ss_cold.txt`` and ``fits_ss_hot.txt``.
     - medium
     - built
   * - S4
     - The mismatch run left the threshold and trim DACs ideal.
     - ``delvtrand`` on thrdac and trimdac too; the threshold error at the trained h1 code held to 8 mV.
     - The mismatch bench (``thr_err_trained_mv``).
     - medium
     - met: at most 2.07 mV at tt, ss_hot_rlo and ff_cold in the CI run of commit e2ab88e (row
       ``thr_err_trained``, at the lanes' trained h1 codes 2, 3 and 2; 4.93 mV at codes 8, 14 and 7
       before the CTLE's resize, ``doc/notes/mismatch.md``)

Review of the first lane (L1 to L11)
====================================

.. list-table::
   :header-rows: 1
   :widths: 5 22 22 25 7 19

   * - No.
     - Finding
     - Repair
     - Guard
     - Severity
     - Status
   * - L1
     - No transistor had junction capacitance: the kit's cards give it only through the instance
       geometry, which defaults to zero.
     - One per-fin junction rule on every instance (``doc/interfaces.md``).
     - ``benches/junction.py`` in ``make test``; the moved figures are recorded in
       ``doc/design-notes.md``.
     - high
     - built
   * - L2
     - Ideal bias sources sat in rx and slice, and one hid a servo tail with 0.13 V of headroom.
     - The ``bias`` leaf block mirrors one reference into every block; the servos have transistor
       tails.
     - Rows ``ctle_servo_headroom`` and ``summer_servo_headroom`` at every corner; no source element in
       ``spice/``.
     - high
     - built
   * - L3
     - Bench clocks and inputs were ideal.
     - Every clock and input through a real source impedance and edge (``benches/driver.sp``).
     - The bench section of ``README.md`` and ``doc/interfaces.md`` state each source.
     - medium
     - built
   * - L4
     - A stand-in load on the StrongARM, and DAC code pins that carried the DACs' current.
     - Real next stages as loads; every code bit buffered inside the DACs.
     - Rows ``h1_zero``, ``h1_range``, ``h1_step`` and ``h1_monotonic``, measured through 1 kohm on every
       code pin; row ``budget_sa_clk_q`` with the mux-latch as load.
     - medium
     - built
   * - L5
     - Held decision nets sag when a demux flop opens onto them.
     - Stiff decision nets: the mux-latch's keeper at 5 pmos and 3 nmos fins (1 and 1 before).
     - Row ``held_nets`` (``lane.held_sag_mv`` at most 65 mV, every corner).
     - medium
     - built: 53.1 to 62.3 mV over the five corners against 81.8 mV before (``doc/notes/digital.md``,
       round 4; lanes on commit 73f83e4)
   * - L6
     - The error slicer's SR latch runts at ss_hot_rlo.
     - A repair at the cause: at its threshold the error slicer's StrongARM rests at its balance, below
       the switching level of its 3/5-fin buffer inverters, which both rose; they are 3/2 fins in the
       error slicer now.
     - Rows ``error_slicer_runt`` (at most 65 mV) and ``error_slicer_resolve`` (at most 90 ps), every
       corner.
     - medium
     - built: runts 15.4 to 26.1 mV against 123.8 mV before, resolution 38.4 to 77.3 ps
       (``doc/notes/slicer.md``, round 5; lanes on commit 73f83e4)
   * - L7
     - The CTLE sat at its top code.
     - A trained code at least two below the top at every corner.
     - Row ``ctle_code`` (stretch, printed).
     - medium
     - partly met: the peaking ceiling raised from 5.5 to 14.3 (Rs 1900 ohm) and the zero lowered,
       paid in 6.7 dB of DC gain at tt. With the compression measured at the top code the blocks
       bench's model chose 3, 3, 5, 3 and 3 at tt, ss_hot, ss_hot_rlo, ss_cold and ff_cold
       (``doc/notes/ctle.md``; 7, 6, 7, 5 and 5 in the CI run of commit d5010be); measured at the code
       the model chooses without it, 3, 3, 6, 3 and 3 (``doc/notes/ctle.md``, blocks bench on commit
       4f03e88): ss_hot_rlo is one code short of the row, where codes 6 and 5 are 0.0026 UI apart.
   * - L8
     - The eye was read at the wrong instant: on ck0's grid point, with an aperture measured without
       kickback, on the eye's steep side.
     - Each slice at its own interpolated clock edge plus the aperture, the worst over +-2 ps.
     - meas tests ``eye_own_edge_per_slice``, ``eye_window_dip`` and ``eye_glitching_clock_fails``.
     - medium
     - built
   * - L9
     - PRBS7 hides the long tail of the pulse.
     - The worst-case-pattern eye from the lane's pulse; PRBS31 in the model.
     - The lane prints ``eye_worst_mv`` (meas tests ``pattern_known_pulse`` and
       ``pattern_linear_known_bits``); the model's eyes and bathtubs take 65,536 bits of PRBS31.
     - medium
     - built
   * - L10
     - The project did not stand alone.
     - ``doc/architecture.md``, this table, and test inputs in ``tests/cases/``.
     - None automated.
     - low
     - built for the documents; the remaining mentions are listed in the round's report
   * - L11
     - The CTLE's bias reference is small for its mirror.
     - A larger reference at the tails' density.
     - The mismatch bench's worst seed keeps the common mode in its window.
     - medium
     - met without a resize: since the servo went in, the 4-fin reference feeds only the servo's own
       tail, 1:1 at the tails' density, and the servo holds the tails' sum (a larger reference at 20 uA
       goes into weak inversion and buys nothing; ``doc/notes/ctle.md``). The mismatch bench's worst
       seed keeps the CTLE's output common mode 21.2 to 43.4 mV inside its window at tt, ss_hot_rlo
       and ff_cold, before the CTLE's resize and after it (CI run of commit ae10627,
       ``doc/notes/mismatch.md``)

Review of the changes after the first lane (C1 to C6)
=====================================================

.. list-table::
   :header-rows: 1
   :widths: 5 22 22 25 7 19

   * - No.
     - Finding
     - Repair
     - Guard
     - Severity
     - Status
   * - C1
     - Nothing trained the CTLE code, and moving the zero alone cannot leave two codes of headroom.
     - The model trains the logic at each of the eight codes and chooses the widest trained eye.
     - Bench ``blocks`` (``unaroll_model sweep``) prints the code; row ``ctle_code``.
     - medium
     - built; the headroom itself is L7
   * - C2
     - A real bias would push the CTLE's output common mode out of the summers' window.
     - A servo holds the CTLE's output common mode at 5/7 vdd.
     - Rows ``ctle_cm_window``, ``ctle_servo_headroom`` and ``summer_cm``, every corner.
     - high
     - built
   * - C3
     - Loops running in TRAINED had no loss-of-signal gate, so an idle far end walked h1 to its rail.
     - In TRAINED a code moves only in windows that pass both tests; otherwise codes hold and ``los``
       is raised.
     - Logic bench case ``idle_after_trained``; the ``los`` checks of ``tb/unit/training_tb.sv``.
     - high
     - built
   * - C4
     - A small-signal model would miss the 20 % agreement row.
     - The fit file carries the chain's compression, read on the lane's own signal at its sampling
       instants, and the StrongARMs' kickback at their aperture, measured by the blocks and lane benches
       at each corner; the model's references follow both.
     - Row ``model_agreement`` at every corner; model tests ``summer_known`` and ``fits_py_known``.
     - high
     - built: ``model_agreement`` 5.1 to 12.1 % (R8)
   * - C5
     - The compute no longer fitted.
     - The ring, calibration and mux benches split out of ``blocks``; faults aimed at short benches or
       run as their own commands; the lane budgeted at 20 CPU-minutes.
     - The CPU and wall time recorded for each whole run.
     - medium
     - met: the faults ``r1_latch_transparent`` and ``r2_wrong_edge`` run as own commands, the
       mux-latch's hold test at tt (about 3 CPU-s) and the demux's capture-edge check on its netlist
       (no simulation); ``r6_stuck_threshold_bit`` and ``model_termination_5_ohm`` aim at the blocks
       bench and ``logic_h2_sign`` at the logic bench. The lane takes 11 to 13 CPU-minutes alone, and
       the whole ``.ci/run`` on a clean clone of commit ae10627, with the mismatch bench, 124
       CPU-minutes and 23.5 minutes of wall on 8 cores (R11; ``doc/architecture.md``, Compute).
   * - C6
     - h1 = (T+ - T- + 1)/2 was evaluated unsigned: T- above T+ gave h1 63 and FAILED.
     - Signed arithmetic in ``lms_adapt``.
     - Rows ``codes_trained`` and ``reset_code_train_flags``; ``lms_adapt_tb``; logic-bench case
       ``negative_first_post_cursor``.
     - high
     - built
