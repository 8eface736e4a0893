# Design review table

The project's table of the faults found in the plan: the first review (R1 to R11, in the shared plan's
"Design review of the Unaroll plan") and the second review's cases (S1 to S4, issue 5). Each row names
the test or run that guards it and its status. "Open" means the part it needs is not built yet; every
open row also stands in `signoff/pending`.

## First review (R1 to R11)

| # | finding (short) | test or run that guards it | status |
|---|---|---|---|
| R1 | the four speculative muxes formed an unclocked ring | `ring` part of the blocks bench at every corner (four slices of StrongARM pair + mux-latch, 0 1 0 1 1 at h1 = 0.6 c; figure `ring_margin_ps`, row `ring_hold` of signoff/unaroll.toml); planted `tests/faults/r1_latch_transparent.patch` must fail it | built: row `ring_hold` (46.3 to 48.5 ps over the corners) and `ring_decisions` (0), the sign-off run of `.ci/run` on commit 9fe98fb; the planted patch gives -16.3 ps at tt and fails `benches/ring_check.py` (run on a patched copy of commit 2698153's sources, folder not kept); it is the [[fault]] r1_latch_transparent, caught in that run |
| R2 | no capture edge for slices 1 and 3; latency ignored edge quantisation | `capture_slack_ps` in the lane at every corner and at pair_wire = 2 (row capture_slack); short mux+demux bench `benches/capture.sp`; planted `tests/faults/r2_wrong_edge.patch` must fail it | built: rows `capture_slack` (lane; 53.7 ps worst, ss_hot_rlo) and `capture_slack_short` (33.7 ps worst, ss_hot), the sign-off run of `.ci/run` on commit 9fe98fb; the planted patch gives -13.6 ps at tt (`benches/capture_check.py` on a patched copy, folder not kept); it is the [[fault]] r2_wrong_edge, caught in that run |
| R3 | calibration could not isolate each StrongARM nor null a live input | CTLE with `cal` on and PRBS31 at 0.8 Vppd on the pads: `cal_residual_mv` <= 8 in the blocks bench; the logic-bench scenario with a +-20 mV pair | bench built; logic scenario open |
| R4 | error threshold could not reach c + h1; trim window self-contradictory | rows `err_thr_reach` and `trim_range` (blocks bench, every corner); the model run at the smallest-LSB corner | rows built; model run open |
| R5 | the corners cancelled the gain spread | recorded rscale 0.8/1.2 sweep at each process and temperature (`benches/ctle_rsweep.py`, table in docs/design-notes.md) | built: the sweep is recorded in docs/notes/ctle.md (section on design review R5) |
| R6 | adaptation could not meet its done test; a time-out passed as trained | logic scenario with 3 word clocks of error latency; planted stuck DAC bit failing train_time or train_flags; 20 noise seeds in the model | open: logic and model not built |
| R7 | the wire-load study left the heaviest speculative wire undoubled | `benches/wirecheck.py` (make test): every decision net's and pair net's wire capacitance doubles with pair_wire; planted `tests/faults/r7_drop_pair_wire.patch` must fail it; the lane prints `tap2_loop_ps` | built: `benches/wirecheck.py` in make test; the planted patch fails it ([[fault]] r7_drop_pair_wire, caught in the sign-off run of `.ci/run` on commit 9fe98fb); `tap2_loop_ps` 42 to 57 ps against 125 (docs/datasheet.md) |
| R8 | the inner-eye figure was undefined; codes and phase had no source | meas/ test with a known injected threshold (ctest); the lane writes down its codes and sampling phase from the pulse; the model comparison (model_agreement) | meas test built; model comparison open |
| R9 | the summer's pole took back half of the CTLE's peaking | rx-level AC in the blocks bench at every corner: `rx_peak_db` at each slicer input (8 GHz over DC) | built: row `rx_peaking` at every corner (7.6 dB worst at ss_hot_rlo, 9.9 dB at tt; the sign-off run of `.ci/run` on commit 9fe98fb) |
| R10 | the eye budget left nothing for the horizontal row | mismatch bench's threshold error at h1 near 100 mV; the model's eye_width with DAC gain error | open: mismatch bench and model not built |
| R11 | the compute did not fit | one whole CI run with its faults, its CPU time recorded in docs/design-notes.md; bits_checked >= 508 at every corner | measured, not reliably within budget: `.ci/run` took 176 CPU-min on commit 9fe98fb, 173 on 95d977f and 217 on 1ff1b98 (the same code; the count moves with the load on the shared cores), against the plan's 200 (docs/design-notes.md, lane item 13; signoff/pending r11_ci_budget); bits_checked 508 at every corner |

## Second review (issue 5), S1 to S4

| # | case (short) | where it stands | status |
|---|---|---|---|
| S1 | an idle far end (all zeros, or 1010) reaches TRAINED with zero PRBS errors | logic not built: the rule is written into the training description (docs/training.md) and the case is a pending row | open |
| S2 | the demux-to-logic handover had no defined clkw edge | demux: q and eq change just after clkb's rising edge; the logic samples them on clkb's falling edge and clkw toggles on clkb's falling edge; the lane measures the window (`handover_slack_ps`, row `handover` of signoff/unaroll.toml) at every corner | fixed: row `handover` (226 ps worst, the sign-off run of `.ci/run` on commit 9fe98fb); clkw toggles on clkb's falling edge (a 2-fin pmos in its divider) and the byte check and the lane require it |
| S3 | codes freeze at TRAINED, so a lane trained cold loses its eye hot | logic and model not built: the rule (loops keep running in TRAINED) is in docs/training.md; the case is a pending row | open |
| S4 | the mismatch run leaves the threshold and trim DACs ideal | mismatch bench not built: its description (delvtrand on thrdac and trimdac too; threshold error at the trained h1 code held to 8 mV) is in docs/training.md; the case is a pending row | open |
