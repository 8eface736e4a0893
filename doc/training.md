# Training sequence and logic interface (specification for the logic, not built yet)

The SystemVerilog logic (8:16, training sequencer with SS-LMS, PRBS7/PRBS31 checkers, register block),
the model and the mismatch bench are not built yet; they stand in `signoff/pending`. This page holds the
rules they must follow, beyond the plan's section "Training" (shared `architecture.md`), including the
cases of the second design review (issue 5) that apply to parts not built yet. The rules are written
here so that the parts are built with them; nothing below has been simulated.

## Handover from the demux (built; issue 5, case 2)

- The demux loads its byte register (q7..q0, eq1 eq0) on clkb's rising edge, 2 UI after the byte's last
  sample; q and eq change one flop delay after that edge.
- clkb's falling edge sits in the middle of q's 500 ps stable window. **The logic samples q and eq on
  clkb's falling edge.** clkw (1 GHz) toggles on clkb's falling edge, so its edges also sit mid-window.
- The lane measures that window at every corner: `handover_slack_ps` (the least of setup and hold side
  around clkb's falling edge, with no flop time subtracted), row `handover` of `signoff/unaroll.toml`
  (at least 100 ps). When the flow is built, its input delays for q and eq take this window (the least
  and largest q change relative to clkb's falling edge) as their minimum and maximum.

## Sequencer rules (issue 5, cases 1 and 3)

1. CALIBRATE as the plan says (cal on, h1 and taps at 0, muxes forced to P then N, majority of 16, a code
   at its rail with a one-sided output raises that slicer's `cal_fail`; time-out 4,096 word clocks).
2. ADAPT as the plan says (T+ on d[n]=1, d[n-1]=1; T- on d[n]=1, d[n-1]=0; blanking after each switch;
   h1 = (T+ - T-)/2; h2, h3 by sign-sign products; dead zones), with these additions:
   - **A window counts towards "done" only when it held at least N_MIN qualifying samples for T+ and
     at least N_MIN for T-** (N_MIN a register, default 16). With an idle far end (all zeros) or an idle
     1010 pattern, one of the two never qualifies, no window counts, and the time-out raises
     `adapt_fail`: the sequencer stops in FAILED, never TRAINED.
   - **TRAINED needs a minimum data level**: (T+ + T-)/2 at or above a register threshold (default
     the code of 40 mV). A dead input that somehow dithers near zero fails here.
   - **The loops keep running in TRAINED** (T, h1, h2, h3, at a slower update rate from a register), so
     a lane trained cold follows its gain as it warms. A code reaching its rail in TRAINED raises
     `adapt_fail` as a flag without leaving TRAINED.
3. The PRBS7 and PRBS31 checkers **refuse to lock on an all-zero stream** (a self-synchronising checker
   seeded with zeros predicts zeros forever): lock needs at least one 1 in the seed window, and a
   stream of 64 consecutive zeros after lock drops the lock and counts as errors.

Logic-bench scenarios owed with these rules (not built; pending): idle far end (all zeros), idle 1010,
both raising `adapt_fail` and never TRAINED; PRBS lock refused on zeros. Model run owed: train with 0 C
fits, move to 105 C fits with the loops running, and check the eye.

## Mismatch bench rules (issue 5, case 4)

- `delvtrand` at 12 mV / sqrt(nfin) sigma on every transistor of the CTLE, summers and slicers **and of
  thrdac and trimdac**, with fixed seeds.
- After trimming at h1 = 0, each slicer's threshold error is also measured at its trained h1 code
  (the lane's h1 code at that corner) and held to the same 8 mV as the offset row; the mismatch bench
  prints it as `thr_err_trained_mv`.
