# Mismatch bench

The mismatch bench measures every slicer's offset before and after the logic's own trim, over 16 fixed
seeds of device mismatch, at the three corners where the trim's step and reach are extreme (tt,
ss_hot_rlo, ff_cold). It serves the rows `offset_pretrim` (printed), `offset_trimmed` (at most 8 mV) and
the project's row `thr_err_trained` (at most 8 mV, second review S4 and design review R10), and prints the
CTLE's output offset and common-mode spread over the seeds (review L11). Script `benches/mismatch.py`
(`python3 benches/unaroll.py mismatch`), the logic's driver `benches/mismatch_logic.cpp`; bench
`mismatch` of `signoff/unaroll.toml`.

## What is drawn

Mismatch is the BSIM-CMG instance parameter `delvtrand`, drawn from a normal distribution of 12 mV /
sqrt(nfin) sigma, on every transistor of these blocks:

| block | instances a seed | devices each | drawn a seed |
|---|---|---|---|
| ctle | 1 | 28 | 28 |
| bias | 1 | 11 | 11 |
| summer | 4 | 53 | 212 |
| strongarm | 9 (eight data slicers, the error slicer) | 23 | 207 |
| thrdac_buffers | 2 (rx's h1 set with networks = 8, the error slicer's) | 28 | 56 |
| thrdac_network | 9 | 5 | 45 |
| trimdac | 9 | 21 | 189 |

That is 748 draws a seed, 11,968 in all. A device of the shared h1 buffer set has networks x its fins,
and its sigma follows that count. Not drawn: the clock buffers and drivers (their mismatch moves the
sampling instant, not the threshold), the mux-latches and the demux (after the decision), and the
termination (resistors only). Resistors carry no mismatch in this project's model.

Each instance needs draws of its own, so the bench flattens. For each instance and seed it writes a copy
of the leaf block (`strongarm_pine_s0n`, `summer_oak_sum2`) whose device lines each carry their own
`delvtrand`, and its decks instance those copies where `slice.sp`, `errslice.sp` and `rx.sp` would
instance the leaf. The copies are made from the run folder's `cells.spice`, which under the sign-off is
`$SIGNOFF_NETLIST`. An instance's draws come from a generator seeded with the seed's number and the
instance's name, in the order of its device lines, so they do not depend on what else a deck holds, and
the sign-off's netlist (comments stripped, lines joined) gives the same draws as the sources.

The seeds, each a name and a number: alder 1601, birch 1602, cedar 1603, elm 1604, fir 1605, hazel
1606, holly 1607, juniper 1608, larch 1609, maple 1610, oak 1611, pine 1612, rowan 1613, spruce 1614,
willow 1615, yew 1616. A nominal copy with no draw runs beside them as the reference of the trim step
and of the threshold error.

## How the bench measures

Everything in front of the StrongARMs is static in calibration, so the bench splits the lane where the
figures allow, in four steps.

1. **Front end at DC**, cal on: pads on the termination, bias, CTLE (inputs tied to vcm) and the four
   summers (taps at code 0), one deck a copy. The nominal copy is solved first (gmin stepping), and its
   operating point is every copy's `.nodeset` guess; from it Newton converges at once in most copies.
   Gives each slicer's input in calibration (summer k's differential output, which slice k's two
   slicers, and for k = 0 the error slicer, see), each summer's output common mode, and the CTLE's
   output offset and common mode.
2. **Threshold DACs at DC**, one deck a copy and code set: the h1 path as `rx.sp` has it (one code-buffer
   set on eight networks, eight trimdacs) and the error slicer's DACs as `errslice.sp` has them, at
   reltol 1e-5 by source stepping, as `benches/slicer_dac.sp` solves them. Gives thp and thn of every
   slicer.
3. **Trip points**: each StrongARM as `benches/slicer_trip.sp` has it (input behind the summer's 1.2 kohm
   x rscale and 2 fF a side, at its own summer's common mode; threshold nodes at step 2's levels behind
   the DACs' output impedance and 40 fF; the mux-latch's input inverter on outp), each slice's StrongARMs
   on one clock driver and buffer as in `rx.sp` (phase 0's three), the rest of a phase's clock load as
   4.3 fF of charge (`slicer_trip.sp`'s 7.6 fF less two StrongARMs' clock pins, each 1.16 fC a rising
   edge at tt, 1.65 fF at 0.7 V). A bisection on the input, one clock cycle a trial, all slicers of one
   copy in one transient. A slicer's offset is its trip point less its input in calibration: it decides
   1 when v_in - thr - offset > 0 (`doc/training.md`).
4. **The logic's calibration**: `rtl/` as `make model` Verilates it (`model/build`'s libraries), run from
   reset by `benches/mismatch_logic.cpp` with its registers' reset values until cal falls. In calibration
   each slicer decides 1 when noise - offset - trim x step > 0, with that seed's measured offsets, 1 mV
   rms of noise on each decision (a stream a slicer) and the codes reaching the decisions three word
   clocks late. The step is first the corner's trim step, the nominal slicer's trip points at trim +63
   and -63 over 126. The codes found go back onto the transistors (steps 2 and 3, at h1 code 0 and at the
   trained h1 code), and the trip there less the slicer's input is the residual.

A slicer left more than 1.5 trim steps from balance on the transistors has a trim step of its own: its
StrongARM's threshold gain moves with its input common mode (doc/notes/slicer.md: 25 mV lower threshold
common mode gave k = 1.27 against 1.52), and a summer's mismatch moves that common mode. Such a slicer
(at a code of 4 or more from 0) takes its own step, from its trips at code 0 and at the code found; the
logic calibrates again, and the slicers whose codes move are measured again, up to three rounds. The
figures are those of the codes last measured. Without this round, at tt the model's codes left pine's
s0N 3.5 mV and its error slicer 3.3 mV from balance (its summer 0 sits 58 mV high, below); with it,
those slicers sit within a step or so.

The threshold error at the trained h1 code is the trip point there (after trim) less the slicer's input,
less the nominal slicer's threshold at that code (its trip there less its trip at code 0, measured to the
same resolution in the same deck as the seeds' post-trim points). The trained h1 code is the lane's:
8 at tt, 14 at ss_hot_rlo, 7 at ff_cold (`h1_code` of the lane in the CI run of commit d5010be) for the
figures below; on the resized CTLE (commit 30fc87c, `doc/notes/ctle.md`) the lanes trained h1 to 1, 4 and
2, and the bench now takes those. The error slicer is measured at the same code of its own DAC.

### Resolution

| figure | method | resolution |
|---|---|---|
| offset before trim | bisection, 8 trials over +-102.4 mV | 0.4 mV |
| residual after trim | bisection, 4 trials over +-3.2 mV around the DC levels' prediction (a point at its range's edge again over +-25.6 mV in 8 trials; one at that edge fails the run) | 0.2 mV |
| threshold at the trained code | as the residual | 0.2 mV |
| input in calibration, common modes | DC operating point | under 1 uV |
| thp, thn | DC, reltol 1e-5 | 1 uV |

The transient's largest step is 2 ps. Against 1 ps steps the trip points of 18 StrongARMs (the nominal
copy's nine, alder's nine) moved by at most 0.40 mV at tt and 0.60 mV at ff_cold (development runs
before commit 3ebfccd: `build/dev/mm-tr-tt-18`, and `build/dev/mm-tr-ff_cold-18` against
`build/dev/mm-tr-ff2`), and `doc/notes/slicer.md` puts 1 ps steps within 0.3 mV of 0.5 ps. So a trip
point stands to about 0.6 mV, which is the accuracy of every figure above. The front end's operating
point is solved at the default tolerance: at reltol 1e-4 and 1e-5 Newton did not converge from the
nominal guesses in a deck of all 17 copies, and every homotopy failed; the offsets that a transient
operating point then gave at 1e-4 differ by under 1 uV (tt), but a transient operating point counts as a
failed run in `benches/spicerun.py`.

## Cost

At most 8 CPU-minutes a corner. What brought it there:

- **One transient a copy.** With all 152 StrongARMs of the first step in one deck, the time points
  followed every StrongARM's decision, and the deck had taken over six CPU-minutes when we stopped it;
  one copy's nine StrongARMs take 7 to 11 s.
- **One DC deck a copy and code set.** 20 DAC configurations in one deck took 27 s, in 20 decks 4 s.
- **Guesses for the front end, one deck a copy.** 17 copies in one deck from no guess took 43 s by gmin
  stepping, and from the nominal copy's solution 11 s while the summers went undrawn; drawn, one seed far
  from the nominal (pine, below) sent that deck to gmin stepping, 45 s. One deck a copy from the same
  guesses takes 2 s for all 17 at tt (maple's by gmin stepping).
- **What the figure needs.** No channel, demux, mux-latch or tap activity; the DACs are solved once at
  DC and reach the StrongARMs through their output impedance; the bisection's trials are 8 before trim
  and 4 after, each segment one transient of the copy's slicers.
- **A 2 ps step**, within 0.6 mV of 1 ps, at two thirds of the CPU.

## Results

Runs: `signoff sim signoff/unaroll.toml mismatch --corner C --out build/signoff/mm4_C` at commit f92b04e,
each under `/usr/bin/time -v`, tt and ss_hot_rlo side by side, then ff_cold, with other simulations on
the machine; run folders `build/signoff/mm4_C/spec/mismatch/C` (not committed), where
`mismatch_table.txt` lists every slicer of every seed (offset before trim, code, cal_fail, residual,
threshold error). All figures are schematic, 16 seeds, 144 slicers a corner.

| figure | tt | ss_hot_rlo | ff_cold | row |
|---|---|---|---|---|
| `offset_pretrim_mv`, worst | 32.48 | 30.03 | 38.90 | printed |
| `offset_pretrim_sigma_mv`, rms | 13.43 | 12.35 | 15.53 | |
| `offset_trimmed_mv`, worst | 1.45 | 1.42 | 1.50 | at most 8: met |
| `offset_trimmed_sigma_mv`, rms | 0.58 | 0.58 | 0.57 | |
| `thr_err_trained_mv`, worst | 4.82 | 4.93 | 3.91 | at most 8: met |
| `thr_err_trained_sigma_mv`, rms | 1.05 | 1.15 | 0.91 | |
| `thr_gain_err_sigma_pct` (threshold error less residual, over the nominal threshold, rms) | 5.4 | 3.7 | 5.1 | |
| trained h1 code; the nominal threshold there (mV) | 8; 16.79 | 14; 27.10 | 7; 15.67 | |
| `trim_step_mv` (nominal); `sa_threshold_gain` | 0.993; 1.59 | 0.950; 1.57 | 1.070; 1.65 | |
| `cal_fail`; `cal_words` (longest calibration) | 0; 863 | 0; 824 | 0; 941 | |
| `codes_refined` (codes moved by the slicers' own steps) | 6 | 4 | 8 | |
| `ctle_offset_sigma_mv`; `ctle_offset_max_mv` (CTLE output) | 2.93; 5.21 | 1.73; 3.23 | 4.15; 7.13 | |
| `ctle_cm_min_v`; `ctle_cm_max_v` | 0.4945; 0.5066 | 0.4717; 0.4833 | 0.5164; 0.5288 | |
| `ctle_cm_margin_mv` (worst seed inside 0.45 to 0.55 V) | 43.4 | 21.7 | 21.2 | L11 |
| `summer_cm_min_v`; `summer_cm_max_v` | 0.4916; 0.5583 | 0.4668; 0.5108 | 0.5164; 0.5875 | |
| `nominal_offset_mv` (the nominal s0P) | 0.30 | 0.66 | -0.24 | |
| CPU, user + system | 370 s | 367 s | 421 s | at most 480 |
| wall | 6:11 | 6:07 | 7:02 | |

The CPU of one corner moved with the machine's load: the same work took 304 to 444 s at tt and ff_cold
in the runs of commits 475dee4 to 2915e89 (`build/dev/signoff_sim*_C.txt`). At ss_hot_rlo the wall went
2 s to the front end, 4 s to the DACs before trim, 165 s to the trip points before trim, 11 s to the
logic (its build included) and the DACs after trim, 177 s to the trip points after trim (with the six
that reached their range's edge, again over +-25.6 mV) and 7 s to the round on the slicers' own steps
(times of its run folder's logs). The trip points are almost all of it; the lever left is their trials
(7 before trim would give 0.8 mV there and save about 20 s).

**On the resized CTLE, in CI.** The whole `.ci/run` on a clean clone of commit ae10627 ran the bench at
its three corners on the resized CTLE (ceiling 14.3, `doc/notes/ctle.md`), the stiffer mux keeper and the
error slicer's 3/2-fin SR buffers, at the trained h1 codes 1, 4 and 2 of the CTLE's own lanes (the lanes
of that same CI run trained 2, 3 and 2; signoff/pending); run folders
`build/signoff/unaroll/spec/mismatch/C` of that clone:

| figure | tt | ss_hot_rlo | ff_cold | row |
|---|---|---|---|---|
| `offset_pretrim_mv`, worst; rms | 33.45; 13.64 | 30.42; 12.43 | 40.16; 15.86 | printed |
| `offset_trimmed_mv`, worst; rms | 1.43; 0.56 | 1.34; 0.61 | 1.60; 0.59 | at most 8: met |
| `thr_err_trained_mv`, worst; rms | 1.72; 0.59 | 1.91; 0.67 | 2.07; 0.62 | at most 8: met |
| trained h1 code; the nominal threshold there (mV) | 1; 1.94 | 4; 7.43 | 2; 4.54 | |
| `cal_fail`; `cal_words`; `codes_refined` | 0; 889; 7 | 0; 824; 5 | 0; 980; 6 | |
| `ctle_offset_sigma_mv`; `ctle_offset_max_mv` | 3.34; 5.47 | 1.98; 3.40 | 4.65; 7.48 | |
| `ctle_cm_margin_mv` | 43.4 | 21.7 | 21.2 | L11 |
| `summer_cm_min_v`; `summer_cm_max_v` | 0.4916; 0.5583 | 0.4668; 0.5108 | 0.5164; 0.5875 | |
| wall in that run | 5.3 min | 5.4 min | 5.4 min | |
| CPU alone, three corners side by side (build/i5/mm-C of branch integ2, the same code) | 431 s | 440 s | 422 s | at most 480 |

The bench now takes the trained h1 codes of that CI run's lanes, 2, 3 and 2; in the CI run of commit
e2ab88e, which did so, `thr_err_trained_mv` was 2.03, 1.97 and 2.07 and every other figure above the
same. At the smaller trained codes the threshold error is smaller in mV and larger as a share of the threshold
(`thr_gain_err_sigma_pct` 17.0, 5.2 and 8.5 %); seed pine's summer 0 still sits 58 and 62 mV above 5/7 vdd
at tt and ff_cold (Findings).

No slicer failed its calibration: the worst offset before trim, 38.9 mV at ff_cold, is within the trim's
reach (`trim_range_mv`, 59 to 67 mV). Every residual after trim lies within 1.5 trim steps, and the rms
residual, 0.57 to 0.58 mV, is what a dithering code within a step of balance leaves. The CTLE's common
mode stays in the summers' window at every corner for every seed, with 21 mV to spare at ss_hot_rlo (low
side) and ff_cold (high side).

## Findings

**The summers' common-mode servo runs out of range in one seed.** In seed pine, summer 0's servo turns
its bleed fully off (og at vdd) and still cannot bring the outputs down to 5/7 vdd: its common mode is
0.558 V at tt, 58 mV above (0.511 V, 36 mV above, at ss_hot_rlo; 0.587 V, 62 mV above, at ff_cold), where
the row `summer_cm` holds the nominal summers to 10 mV. So its main tails carry less than its loads need
at that common mode. The draw that does it sits in the summer's reference: the mirror's output device
NPm2 (8 fins) draws -11.3 mV, 2.7 sigma, and the tails' gate vb sits at 0.258 V against 0.288 V in seed
maple (tt, the front end of a two-seed development run, `build/dev/mmq-tt`); the design keeps the tails
only 15 uA or more above the loads' current. The StrongARMs on that summer then see an input common mode
far above their threshold nodes' 5/7 vdd, and their threshold gain falls: at tt the trim step of pine's
s0N was 0.78 mV a code against 0.99 (the first sign-off run of the bench, before the round on the
slicers' own steps, `build/signoff/unaroll.sim.mismatch`), and the thresholds of pine's slice 0 and error
slicer at the trained h1 code fall short of the nominal slicer's by 3.1 to 4.9 mV, 18 to 29 % of the 16
to 27 mV thresholds. These are the worst threshold errors at every corner; every other slicer's stays
within 2.6 mV. The row holds at the trained code, but if the error scales with the threshold it would
reach about 20 to 30 mV at h1 near 100 mV (not measured). The summer's reference, like the CTLE's (review
L11), needs a larger mirror, or its servo more range.

## Failures while building the bench

1. **Draws lost in comments.** The first copies appended `delvtrand` at the end of each device line,
   after an inline comment (`$ ...`) where there was one, so in development runs most devices of the
   CTLE and the summers went undrawn; the sign-off's netlist strips the comments, and there they were
   drawn (worst offset before trim 32.5 against 30.0 mV at tt). Fix: the draw goes before the comment.
2. **The model's step alone.** With every slicer at the corner's trim step, the logic's codes left
   pine's s0N 3.5 mV and its error slicer 3.3 mV from balance at tt: their StrongARMs' trim step was
   0.78 mV, not 0.99 (summer 0's common mode, below). Fix: the round on the slicers' own steps.
3. **One deck for everything.** One transient for all 152 StrongARMs and one DC deck for all copies cost
   several times their parts (Cost, above).
4. **A leaf block's parameters in its sizes.** Once the StrongARM's buffer inverters took their fins from
   the parameters `wbn` and `wbp` (error slicer at 3/2, the others at their defaults 3/5), the bench
   stopped at "cannot read nfin '{wbn}'": a drawn copy read its fins from the instance's parameters
   alone, and the error slicer's copy was instanced without errslice.sp's sizes. Fix: a device's fins
   come from the block's own defaults (its .subckt line) under the instance's values, and the error
   slicer's StrongARM takes the parameters of its instance in `spice/errslice.sp`
   (`mismatch.subckt_params`, `mismatch.instance_params`).

## What the bench leaves out

- Each StrongARM has its input node of its own behind the summer's output resistance; in the lane a
  slice's two slicers share one and kick each other.
- The transistors' trips carry no noise; the logic's model carries 1 mV rms.
- The trained h1 code is a stated table from one CI run, not the code this run's lane would train.
  Design review R10 asks for the threshold error at h1 near 100 mV as well (about code 45); this bench
  measures it at the trained code only.
- The trim codes come from the logic on a model of the slicers (offset and a linear trim step each), not
  from a co-simulation of the logic with the transistors.
