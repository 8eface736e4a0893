# Design notes: termination and CTLE

Files: `spice/term.sp`, `spice/ctle.sp`, `spice/behav/term.sp`, `spice/behav/ctle.sp`,
`benches/ctle_ac.sp`, `benches/ctle_cal.sp`, `benches/meas_ctle.py` (`measure`, `measure_cal`),
`benches/ctle_rsweep.py`. All figures below are transistor-level (schematic) unless marked.
Summer load: the real `spice/summer.sp` (version of 16:24, with its 100 kohm input common-mode sense
resistors); if the summer changes, the figures move slightly (its input resistors alone cost 0.1 dB of DC gain).

## Design

- **term**: 50 ohm ({50*rscale}) per pad to vcm; vcm = 5/7 vdd from a 4k/10k divider (ratio holds over
  rscale; 50 uA, 35 uW); 1 pF decoupling (common-mode pole of the pads 6.4 GHz). vcm 0.475 / 0.500 / 0.525 V
  at 0.665 / 0.70 / 0.735 V.
- **ctle**: source-degenerated slvt pair (300 fins a side) with split rvt tails (120 fins, 28.6 x iref =
  0.572 mA a side, from a 4-fin diode at iref), loads 295 ohm, Rs = 650 ohm between the sources, and
  per side three switched capacitors 220/110/55 fF from the source to vss through lvt NMOS switches
  (200/100/50 fins) on c2/c1/c0. Rs is fixed and only Cs is switched, so the DC gain is the same at every
  code and the code moves the zero alone (code 7 zero about 1.3 GHz; code 0 flat, 40 GHz bandwidth).
  Calibration: series CMOS pass gates pad to gate (48 fins pmos_slvt + 8 nmos_slvt, 180 ohm), gate ties to
  vcm and a gate-to-gate short (8 + 4 fins each) on cal; calb from a static inverter inside.
- Why these sizes: the output common mode must stay in 0.45 to 0.55 V at every corner with a fixed
  bias, so the load drop is pinned near 0.17 V at tt (0.465 to 0.532 V over the corners; hence 0.53 V,
  not 0.50 V, at tt). With the drop fixed, gm*RL = (gm/Id) x drop, so the pair runs near weak inversion
  (1.9 uA/fin, gm/Id 22/V, gm*RL = 3.7 at tt) and the peaking comes from 1 + gm*Rs/2 = 5, paid for by a
  DC gain of -2.6 dB at tt (-3.65 dB at ss_hot_rlo). The current (1.16 mA) is set by bandwidth, which is
  ample: power is 0.81 mW of the 1.8 mW budget.

## Results

AC bench (`benches/ctle_ac.sp`, pads driven about vcm, outputs into four real summers, each behind 1 fF*cscale
of wire per side, 2 fF*cscale on each summer output). Command per corner:
`python3 benches/meas_ctle.py --corner CORNER --dir build/dev/ctle/final_CORNER`
(the same deck also runs as `python3 benches/unaroll.py deck benches/ctle_ac.sp --corner tt --dir build/dev/ctle/deck_tt`).

| corner | ctle_peak_db (code 7) | margin to 6 dB | DC gain dB | gain 4 GHz dB (code 7) | out CM V | vcm V | mA (iref incl.) | mW |
|---|---|---|---|---|---|---|---|---|
| tt | 10.28 | 4.28 | -2.62 | 5.45 | 0.531 | 0.500 | 1.163 | 0.814 |
| ss_hot | 9.79 | 3.79 | -2.69 | 5.93 | 0.465 | 0.475 | 1.147 | 0.763 |
| ss_hot_rlo | 7.90 | **1.90** | -3.65 | 2.79 | 0.532 | 0.475 | 1.149 | 0.764 |
| ss_cold | 10.95 | 4.95 | -2.12 | 7.18 | 0.469 | 0.475 | 1.130 | 0.751 |
| ff_cold | 11.74 | 5.74 | -2.06 | 6.91 | 0.529 | 0.525 | 1.182 | 0.868 |

Peaking (8 GHz over DC, dB) at every code; the DC gain is the same at every code:

| corner | c0 | c1 | c2 | c3 | c4 | c5 | c6 | c7 |
|---|---|---|---|---|---|---|---|---|
| tt | -0.18 | 2.60 | 5.21 | 7.03 | 8.29 | 9.17 | 9.81 | 10.28 |
| ss_hot | -0.27 | 3.23 | 5.77 | 7.33 | 8.33 | 8.99 | 9.46 | 9.79 |
| ss_hot_rlo | -0.16 | 2.11 | 4.08 | 5.45 | 6.39 | 7.06 | 7.54 | 7.90 |
| ss_cold | -0.27 | 3.41 | 6.25 | 8.03 | 9.20 | 9.99 | 10.55 | 10.95 |
| ff_cold | -0.22 | 2.80 | 5.78 | 7.89 | 9.36 | 10.40 | 11.17 | 11.74 |

The curve at tt, code 7 (gain dB; the same deck with `ac dec 5 1e8 4e10`, a dev run): -2.6 at 100 MHz,
-0.8 at 1 GHz, 3.2 at 2.5 GHz, 5.4 at 4 GHz, 7.1 at 6.3 GHz, 7.9 at 10 GHz (the maximum is near 11 GHz),
7.6 at 16 GHz, 6.3 at 25 GHz, 3.9 at 40 GHz. Code 0: -2.6 flat, -3.3 at 16 GHz, -5.3 at 40 GHz.

Calibration isolation, design review R3 (`benches/ctle_cal.sp` through `meas_ctle.measure_cal`: driver of
`benches/driver.sp` straight on the pads, no channel, 64 bits of PRBS31 from `prbs.SEED_PRBS31_CAL` at
0.8 Vppd with 20 ps edges, cal on, code 7, four summers as load; residual = output differential minus
its idle value, over the 4 ns of data). Command: `python3 benches/meas_ctle.py --corner CORNER --cal
--dir build/dev/ctle/cal_CORNER` (ff hot: `--corner ff_cold --at temp=105`).

| corner | cal_residual_mv (worst) | cal_residual_mean_mv | pads (mVppd) | same bits, cal off (mV peak) |
|---|---|---|---|---|
| tt | **0.046** | 0.0001 | 800 | 404 |
| ss_hot | 2.01 | 0.002 | 873 | 415 |
| ss_hot_rlo | 0.42 | 0.002 | 711 | 337 |
| ss_cold | 0.054 | 0.0000 | 873 | 435 |
| ff_cold | 0.022 | 0.0000 | 873 | 447 |
| ff, 0.735 V, 105 C, R x1.2 (not a locked corner) | 1.07 | 0.002 | 873 | 425 |

Limit 8 mV at tt: met with a factor of 170. Referred to the slicer input with the summer's gain taken as
about 1 (its target range is 0.8 to 1.3: 0.06 mV at tt, 2.6 mV at ss_hot at worst). The residual grows when
hot because the open pmos_slvt pass gate leaks when the pad rises above its gate (vdd); it stays
common mode in the main (gates shorted in cal), and what is left is data-dependent with a zero mean, which
a majority-of-16 trim step averages out. The deck needs `cal_src.spice`, which `measure_cal` writes: it
does not run alone through `unaroll.py deck`.

Design review R5 sweep (`python3 benches/ctle_rsweep.py --jobs 2`, AC only, code 7, 23 runs in 30 s
of wall time on two processes; each process at its corners' supply and capacitor spread):

| process | temp C | rscale | peak dB | DC dB | 4 GHz dB |
|---|---|---|---|---|---|
| tt | 0 | 0.8 | 9.24 | -2.99 | 3.85 |
| tt | 0 | 1.2 | 11.53 | -2.14 | 7.16 |
| tt | 25 | 0.8 | 9.02 | -3.12 | 3.61 |
| tt | 25 | 1.2 | 11.25 | -2.26 | 6.90 |
| tt | 105 | 0.8 | 8.35 | -3.54 | 2.87 |
| tt | 105 | 1.2 | 10.39 | -2.71 | 5.98 |
| ss | 0 | 0.8 | 8.83 | -3.08 | 3.87 |
| ss | 0 | 1.2 | 10.95 | -2.12 | 7.18 |
| ss | 25 | 0.8 | 8.59 | -3.21 | 3.61 |
| ss | 25 | 1.2 | 10.66 | -2.24 | 6.89 |
| ss | 105 | 0.8 | 7.90 | -3.65 | 2.79 |
| ss | 105 | 1.2 | 9.79 | -2.69 | 5.93 |
| ff | 0 | 0.8 | 9.35 | -2.85 | 3.62 |
| ff | 0 | 1.2 | 11.74 | -2.06 | 6.91 |
| ff | 25 | 0.8 | 9.15 | -2.99 | 3.41 |
| ff | 25 | 1.2 | 11.48 | -2.19 | 6.67 |
| ff | 105 | 0.8 | 8.54 | -3.41 | 2.73 |
| ff | 105 | 1.2 | 10.66 | -2.65 | 5.82 |

Sweep extremes against the five locked corners: peaking 7.90 to 11.74 dB against 7.90 (ss_hot_rlo) to
11.74 (ff_cold); DC gain -3.65 to -2.06 against -3.65 to -2.06: bracketed exactly. The 4 GHz gain is not
quite bracketed: its sweep minimum is ff, 105 C, R x0.8 at 2.73 dB against ss_hot_rlo's 2.79 dB
(0.06 dB lower; ff hot is not a locked corner). Temperature and rscale set the spread; process hardly does
(the pair runs near weak inversion at a fixed current).

Behavioural twin (`spice/behav/ctle.sp`, `spice/behav/term.sp`) at tt, in the same AC bench with the
transistor summers, run by a dev script that swaps the two twins into `cells.spice`
(`build/dev/ctle/behavrun.py`, not committed): DC gain -2.621 against -2.620 dB; peaking c0..c7
-0.26 2.52 5.13 6.94 8.19 9.07 9.71 10.18 against -0.18 2.60 5.21 7.03 8.29 9.17 9.81 10.28 (within 0.1 dB);
gain at 4 GHz within 0.03 dB; on the full curve (with the summer version of 15:38) within 0.15 dB to 10 GHz, 0.5 dB at 25 GHz, 0.7 dB at
40 GHz (the twin falls faster). Output common mode and current are equal. The twin is fitted at tt only:
its device values do not follow the corner.

Other checks (dev runs in build/dev/ctle, not committed benches):
- Linearity: PRBS7 (127 bits, `prbs.prbs7`) through `spice/channel.sp` from `benches/driver.sp` into
  term + CTLE at code 7, loaded by 16 fF*cscale per side (no summers), at 0.8 Vppd and at 0.1 Vppd scaled
  by 8; eye taken at the best sampling phase of the linear run, with no DFE. tt: linear eye 340 mV, at full
  amplitude 327 mV (-4 %), worst error at the samples 41 mV, at the outer levels; ss_hot: 303 against 292 mV
  (-3.6 %), the outputs' peaks compress from +-365 to +-275 mV (the low output nears the pair's sources);
  ss_hot_rlo: 204 against 194 mV (-5 %). DC transfer at tt: small-signal 0.749 V/V; at +-250 mV
  differential in, 5 % below linear.
- Offset (delvtrand on one device, op at tt): 1.1 mV (1 sigma of a 120-fin tail) gives 2.0 mV at the
  outputs; 0.69 mV (1 sigma of a 300-fin pair device) gives 0.52 mV. Estimated CTLE offset 3.0 mV sigma at
  the outputs, common to all slicers and inside the trim's reach; the mismatch bench will give the real one.
- Pad loading: the CTLE adds 13.6 / 18.5 / 20.8 fF per side at 2 / 5 / 8 GHz to the pad (pass gates and
  gate ties included), with a slightly negative input conductance (-40 to -100 uS), beside the
  150 fF pad + ESD of the channel.
- Pass gates: with them shorted the gain moves by under 0.3 dB up to 8 GHz (they add a little peaking).

## Failures, causes, fixes

1. **Device figures of the brief do not match this kit.** The brief's nmos_rvt, 1 fin, Vds 0.35 V: 30 / 110 uA
   at Vgs 0.4 / 0.7 V. Measured here (tt, 25 C, `7nm_TT.pm` with `bsimcmg.osdi`): 4.4 / 31 uA; slvt 1 fin at
   Vds 0.3 V: 15.6 uA at Vgs 0.4 V. Cause: unknown (the brief's source). Fix: every size here comes from DC
   sweeps of this kit (gm/Id against density for slvt, lvt, rvt at tt, ss 105 C, ff 0 C). Other blocks may
   have been sized from the brief's numbers.
2. **`ctle_ac` failed once at ff_cold: no operating point** (gmin and source stepping failed, "Transient
   op failed, timestep too small"); ss_hot_rlo gave gmin-stepping warnings in the same minutes. The same
   deck and CTLE passed at both corners a few minutes later and on every run since. Cause: not found for
   certain; `cells.spice` concatenates every leaf file, and other blocks' leaf files were being edited then
   (a leaf file with top-level lines would enter every deck). Fix: none in the CTLE's files; the runner
   caught it as a failure, as it should.
3. **Twin showed no peaking at any code** at first: ngspice's S switch stayed open in the AC analysis after
   `alter` of its control. Fix: the twin's code switches are B-source conductances (on and off gds of the
   transistors) controlled by the code level.
4. **Twin DC gain 0.55 dB low** at first. Cause: the tails' gds (0.26 mS), which lies across Rs/2 in the half
   circuit, was left out. Fix: included in the twin's tail sources; then the pass gates' 180 ohm, which brought
   the high-frequency gain to within 0.1 dB.
5. **AC bench took 25 to 52 s a corner.** Cause: each `ac` re-solves the operating point, and the four real
   summers (87 devices each) make that slow; a single-point `ac` also broke `meas` ("out of interval").
   Fix: one `ac lin 3 0 8e9` per code (0 Hz, 4, 8 GHz) read by index; 24 s a corner remain, spent in the
   summers' operating point.
6. **Calibration bench took 121 s** for 9 ns. Cause: about 12 CPU-s per simulated ns with four summers at a
   1 ps step. Fix: 64 bits (4 ns) with cal on and 1 ns of the same bits with cal off: 75 s.
7. **An interim PRBS writer gave "non-increasing PWL time points"** warnings. Fix: replaced by
   `benches/prbs.py` (`prbs31`, `source_lines`), the channel block's writer, once it existed.

## Not done, and open points

- `ctle_peak_db` >= 6 dB at all five corners: met, least margin 1.90 dB at ss_hot_rlo. `cal_residual_mv`
  <= 8 mV at tt: met (0.046 mV).
- DC gain is -2.1 to -3.65 dB over the corners, not 0 dB: with the drop fixed by the common-mode window, more
  DC gain costs peaking one for one.
- Output common mode is 0.465 to 0.532 V, 0.53 V at tt (not 0.50 V), so that it stays inside 0.45 to 0.55 V
  at every corner with a fixed bias. The summer's input sees this.
- With 0.8 Vppd through the channel at code 7 the CTLE outputs peak at up to +-0.28 V differential (ss_hot),
  beyond the summer's +-0.25 V linear range; at lower codes less.
- `spice/rx.sp` puts one 1 fF*cscale on each CTLE output net (xp/xn); the CTLE benches put 1 fF*cscale per
  summer per side (4 fF), as the CTLE brief says. The lane therefore sees 3 fF less than the CTLE benches: the
  benches are the pessimistic side.
- `blocks.py` calls `meas_ctle.measure` (the AC figures). `measure_cal` is not in `blocks.py`; it costs about
  75 CPU-s a corner, if signoff is to include it.
- The twin term draws no current from vdd (the divider's 50 uA is missing from a twin lane's energy).
- The linearity, offset, pad-loading and pass-gate checks above are dev runs only; no committed bench
  repeats them.
