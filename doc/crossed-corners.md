# Crossed corners

The five locked corners (tt, ss_hot, ss_hot_rlo, ss_cold, ff_cold) pair process, supply, temperature and
the passives' spread in fixed ways: the slow corners take the low supply with cscale 1.1, and the fast
corner takes the high supply, the cold end and high R with low C. The specification's ranges (0.7 V
+-5 %, 0 to 105 C, ss, tt and ff devices, rscale 1 +- 0.2, cscale 1 +- 0.1) also allow crossings that no
locked corner takes. We run each block's shortest bench at seven of them and record here what each
figure does and whether each row's limit holds there. The study runs outside CI and gates nothing. The
locked table is unchanged.

## Running it

`make crossed` runs `benches/crossed.py` into `build/crossed`, `CROSSED_JOBS` benches at a time (2 by
default, each one ngspice run of one thread). The script builds each crossed corner as
`spicerun.Corner` of tt with process, supply, temperature, rscale and cscale overridden, under its own
name, so every run folder's `header.spice` opens with `* corner NAME` above its own models and `.param`
lines. It then calls the benches that CI calls, as they are:

| block | bench | code |
|---|---|---|
| CTLE, bias, summers' operating point | the blocks bench's part `ctle` (`benches/ctle_ac.sp`) | `blocks.PARTS`, `meas_ctle.measure` |
| summer | part `summer` (`summer_ac.sp`, `summer_tap.sp`, the tap DACs) | `meas_summer.measure` |
| StrongARM, threshold and trim DACs | part `slicer` (trip points, DACs, clock to output) | `meas_slicer.measure` |
| clock buffer | part `clkbuf` (`benches/clkbuf.sp`) | `meas_digital.measure` |
| rx (R9) | part `rx` at CTLE code 7 only, the code that `rx_peaking` judges | `meas_rx.measure` |
| ring (R1) | `benches/ring_check.py` | `ring.measure` |
| capture (R2) | `benches/capture_check.py`, pair_wire 1 | `meas_digital.capture` |
| mux | bench `mux` (`benches/mux.sp`) | `meas_digital.mux` |

It prints every figure as `corner bench name = value`, then one line a row: the row's limit from
`signoff/unaroll.limits.toml` or `signoff/unaroll.toml`, and whether the figure is inside it. A row that
the configuration holds at some corners only (the design budgets at the slow corners) is printed at every
crossing with those corners named. The run folder keeps `figures.txt`, `rows.txt`, `tables.md` and
`run.txt` (command, commit, wall and CPU time). A bench that cannot run fails the study with a non-zero
exit; a row's limit missed does not. `--corners` takes crossed or locked names, `--benches` some benches,
`--lane NAME` runs the whole lane at a crossed corner (`benches/lane.py`, after `make model`), and `--list`
prints the table below.

## The crossings

| corner | process | vdd (V) | temp (C) | rscale | cscale | what it stresses |
|---|---|---|---|---|---|---|
| ss_cold_rlo | ss | 0.665 | 0 | 0.8 | 1.1 | slowest CMOS with the least gain, the bias's most current and the servos' least headroom |
| ss_cold_rlo_clo | ss | 0.665 | 0 | 0.8 | 0.9 | slow and cold with the CTLE's zero at its highest |
| ss_hot_rlo_clo | ss | 0.665 | 105 | 0.8 | 0.9 | least peaking: ss_hot_rlo with the CTLE's zero at its highest |
| ff_hot_rlo_clo | ff | 0.665 | 105 | 0.8 | 0.9 | fast and hot at the low supply, least gain and lightest loads |
| ff_hot_rhi_chi | ff | 0.665 | 105 | 1.2 | 1.1 | fast and hot at the low supply, least bias current and lowest common mode |
| ff_cold_rlo_clo | ff | 0.735 | 0 | 0.8 | 0.9 | fastest CMOS with low R, the highest common mode |
| ff_cold_rhi_chi | ff | 0.735 | 0 | 1.2 | 1.1 | the summer's slowest tap step |

Which extreme of the passives hurts a block, and why:

| block | hurting extreme | reason | crossings aimed at it |
|---|---|---|---|
| CTLE | low R and low C | The peaking ceiling 1 + gm Rs/2 falls with Rs, and the zero 1/(pi Rs Cs) rises with both, so less of the boost lands below 8 GHz. The lighter load gives back less than the zero costs: 7.54 dB against 7.85 dB at ss_hot_rlo when only cscale moves from 1.1 to 0.9. | ss_hot_rlo_clo, ss_cold_rlo_clo, ff_hot_rlo_clo |
| CTLE servo | low R, cold slow devices | The bias current goes as 1/R, and cold slow devices need the most gate drive, so the servo's tail keeps the least drain-source voltage. | ss_cold_rlo |
| bias | low R (most current), high R (least) | The Vt-difference cell sets its current as a voltage over Rer. | ff_hot_rlo_clo, ff_hot_rhi_chi, ff_cold_rhi_chi |
| summer | low R for gain and LSB, high R and C for the tap step | Its gain is gm RL; its tap step's tail settles through RL and the output's load. The fast devices' higher gain slows the step further (the locked corners' slowest step is ff_cold's). | ss_hot_rlo_clo, ff_hot_rlo_clo, ff_cold_rhi_chi |
| StrongARM and DACs | low R and high C at slow devices | The thresholds are resistor ratios to vdd and hardly move with R or C. h1 and the error threshold reach least at slow hot devices at the low supply, and clock to output slows with load. The locked ss corners hold these extremes; the crossings check the cold and fast sides. | ss_cold_rlo, ff_hot_rhi_chi |
| clock buffer, mux | high C at slow devices | The locked ss_hot holds this extreme. The crossings check the fast devices at the low supply. | ff_hot_rhi_chi |
| ring (R1), capture (R2) | low C at fast devices (hold), high C at slow devices (setup) | The hold side is fastest at ff_cold's low C; the crossings add the low supply at either temperature. | ff_cold_rlo_clo, ff_hot_rlo_clo, ss_hot_rlo_clo |

## Results

All seven crossings: `make crossed CROSSED_JOBS=1` on commit 48121f5, run folder `build/crossed`, 1,469 s
of wall and 1,467 CPU-s. The first six crossings had been run with two jobs on commit 4c4a5ae (1,005 s of
wall, 1,662 CPU-s); every one of their 912 figures came out the same to the last printed digit. The
locked corners' range in each table comes from a reference run of the same benches on commit 43653cc
(`python3 benches/crossed.py --jobs 1 --corners tt,ss_hot,ss_hot_rlo,ss_cold,ff_cold --dir
build/crossed-locked`, 1,220 CPU-s); it agrees with the datasheet's CI run of commit d5010be wherever that
prints the figure. No bench failed to run at any crossing. Figures are from the schematic.

The rows `budget_sa_clk_q`, `budget_tap_settle`, `budget_mux_sel` and `budget_mux_latch` are held at the
slow corners only. At the ff crossings their columns compare the figure with the budget's number for
information.

#### CTLE

| corner | `ctle_peak_db` | `ctle_dc_c7_db` | `ctle_cm_v` | `ctle_servo_vds_v` | rows met | rows missed |
|---|---|---|---|---|---|---|
| ss_cold_rlo | 8.798 | -2.239 | 0.4791 | 0.1646 | ctle_peak, ctle_cm_window, ctle_servo_headroom | - |
| ss_cold_rlo_clo | 8.393 | -2.239 | 0.4791 | 0.1646 | ctle_peak, ctle_cm_window, ctle_servo_headroom | - |
| ss_hot_rlo_clo | 7.543 | -2.802 | 0.4769 | 0.203 | ctle_peak, ctle_cm_window, ctle_servo_headroom | - |
| ff_hot_rlo_clo | 8.601 | -2.831 | 0.4728 | 0.2267 | ctle_peak, ctle_cm_window, ctle_servo_headroom | - |
| ff_hot_rhi_chi | 10.26 | -2.664 | 0.4695 | 0.2373 | ctle_peak, ctle_cm_window, ctle_servo_headroom | - |
| ff_cold_rlo_clo | 9.726 | -2.202 | 0.524 | 0.2327 | ctle_peak, ctle_cm_window, ctle_servo_headroom | - |
| ff_cold_rhi_chi | 11.86 | -1.973 | 0.522 | 0.2415 | ctle_peak, ctle_cm_window, ctle_servo_headroom | - |
| locked corners | 7.849 to 11.44 | -2.802 to -1.973 | 0.4741 to 0.522 | 0.1737 to 0.2415 | | |

#### bias

| corner | `bias_ictle_ua` | `bias_isum0_ua` | rows met | rows missed |
|---|---|---|---|---|
| ss_cold_rlo | 21.56 | 23.29 | - | - |
| ss_cold_rlo_clo | 21.56 | 23.29 | - | - |
| ss_hot_rlo_clo | 24.57 | 26.92 | - | - |
| ff_hot_rlo_clo | 26.54 | 28.66 | - | - |
| ff_hot_rhi_chi | 18.39 | 19.8 | - | - |
| ff_cold_rlo_clo | 24.26 | 26.16 | - | - |
| ff_cold_rhi_chi | 16.59 | 18 | - | - |
| locked corners | 14.66 to 24.57 | 15.71 to 26.92 | | |

#### summer

| corner | `summer_gain` | `summer_pole_ghz` | `summer_tap_settle_ps` | `summer_tap_lsb_mv` | `summer_cm_err_mv` | `summer_servo_vds_v` | rows met | rows missed |
|---|---|---|---|---|---|---|---|---|
| ss_cold_rlo | 1.051 | 41.78 | 16.64 | 1.377 | 0.732 | 0.2863 | budget_tap_settle, summer_cm, summer_servo_headroom | - |
| ss_cold_rlo_clo | 1.051 | 44.61 | 15.93 | 1.377 | 0.732 | 0.2863 | budget_tap_settle, summer_cm, summer_servo_headroom | - |
| ss_hot_rlo_clo | 1.003 | 38.26 | 17.54 | 1.406 | 0.144 | 0.3252 | budget_tap_settle, summer_cm, summer_servo_headroom | - |
| ff_hot_rlo_clo | 1.004 | 36.09 | 15.61 | 1.344 | 0.723 | 0.3514 | budget_tap_settle, summer_cm, summer_servo_headroom | - |
| ff_hot_rhi_chi | 1.036 | 22.54 | 21.26 | 1.334 | 0.899 | 0.3645 | budget_tap_settle, summer_cm, summer_servo_headroom | - |
| ff_cold_rlo_clo | 1.082 | 34.91 | 15.37 | 1.409 | 0.098 | 0.3576 | budget_tap_settle, summer_cm, summer_servo_headroom | - |
| ff_cold_rhi_chi | 1.166 | 18.63 | 23.06 | 1.411 | 0.118 | 0.3675 | summer_cm, summer_servo_headroom | budget_tap_settle |
| locked corners | 1.003 to 1.166 | 20.08 to 36.04 | 18.12 to 22.24 | 1.382 to 1.411 | 0.004 to 0.483 | 0.2969 to 0.3675 | | |

#### StrongARM and DACs

| corner | `h1_zero_mv` | `h1_max_mv` | `h1_step_max_mv` | `h1_step_min_mv` | `err_thr_max_mv` | `trim_range_mv` | `sa_clk_q_ps` | rows met | rows missed |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_rlo | 0.3812 | 125 | 2.249 | 1.891 | 487.9 | 59.29 | 31.07 | h1_zero, h1_range, h1_step, h1_monotonic, err_thr_reach, trim_range, budget_sa_clk_q | - |
| ss_cold_rlo_clo | 0.2942 | 125.2 | 2.247 | 1.903 | 489.1 | 59.56 | 30.34 | h1_zero, h1_range, h1_step, h1_monotonic, err_thr_reach, trim_range, budget_sa_clk_q | - |
| ss_hot_rlo_clo | 0.5058 | 124.3 | 2.241 | 1.883 | 484 | 59.58 | 32.84 | h1_zero, h1_range, h1_step, h1_monotonic, err_thr_reach, trim_range, budget_sa_clk_q | - |
| ff_hot_rlo_clo | 0.2165 | 127.6 | 2.309 | 1.928 | 504.5 | 60.2 | 23.86 | h1_zero, h1_range, h1_step, h1_monotonic, err_thr_reach, trim_range, budget_sa_clk_q | - |
| ff_hot_rhi_chi | 0.1699 | 128.5 | 2.371 | 1.932 | 506.9 | 60.04 | 24.43 | h1_zero, h1_range, h1_step, h1_monotonic, err_thr_reach, trim_range, budget_sa_clk_q | - |
| ff_cold_rlo_clo | 0.1535 | 143 | 2.569 | 2.167 | 573.1 | 66.62 | 19.95 | h1_zero, h1_range, h1_step, h1_monotonic, err_thr_reach, trim_range, budget_sa_clk_q | - |
| ff_cold_rhi_chi | 0.1441 | 143.6 | 2.56 | 2.183 | 576.9 | 66.62 | 20.41 | h1_zero, h1_range, h1_step, h1_monotonic, err_thr_reach, trim_range, budget_sa_clk_q | - |
| locked corners | 0.1441 to 0.5058 | 123.9 to 144.6 | 2.239 to 2.592 | 1.883 to 2.195 | 482.8 to 579.9 | 59.26 to 66.82 | 19.99 to 33.69 | | |

#### clock buffer

| corner | `clkbuf_edge_ps` | `clkbuf_delay_ps` | rows met | rows missed |
|---|---|---|---|---|
| ss_cold_rlo | 9.248 | 18.07 | budget_clk_edge | - |
| ss_cold_rlo_clo | 9.054 | 17.35 | budget_clk_edge | - |
| ss_hot_rlo_clo | 10.88 | 19.31 | budget_clk_edge | - |
| ff_hot_rlo_clo | 8.437 | 14.5 | budget_clk_edge | - |
| ff_hot_rhi_chi | 8.588 | 15 | budget_clk_edge | - |
| ff_cold_rlo_clo | 6.895 | 12.29 | budget_clk_edge | - |
| ff_cold_rhi_chi | 7.011 | 12.68 | budget_clk_edge | - |
| locked corners | 6.899 to 11.13 | 12.29 to 20.12 | | |

#### rx (R9)

| corner | `rx_peak_db` | rows met | rows missed |
|---|---|---|---|
| ss_cold_rlo | 8.318 | rx_peaking | - |
| ss_cold_rlo_clo | 7.912 | rx_peaking | - |
| ss_hot_rlo_clo | 6.859 | rx_peaking | - |
| ff_hot_rlo_clo | 7.781 | rx_peaking | - |
| ff_hot_rhi_chi | 9.09 | rx_peaking | - |
| ff_cold_rlo_clo | 8.851 | rx_peaking | - |
| ff_cold_rhi_chi | 10.57 | rx_peaking | - |
| locked corners | 7.16 to 10.16 | | |

#### ring (R1)

| corner | `ring_margin_ps` | `ring_errors` | rows met | rows missed |
|---|---|---|---|---|
| ss_cold_rlo | 43.67 | 0 | ring_hold, ring_decisions | - |
| ss_cold_rlo_clo | 43.53 | 0 | ring_hold, ring_decisions | - |
| ss_hot_rlo_clo | 44.26 | 0 | ring_hold, ring_decisions | - |
| ff_hot_rlo_clo | 44.2 | 0 | ring_hold, ring_decisions | - |
| ff_hot_rhi_chi | 44.32 | 0 | ring_hold, ring_decisions | - |
| ff_cold_rlo_clo | 43.04 | 0 | ring_hold, ring_decisions | - |
| ff_cold_rhi_chi | 43.01 | 0 | ring_hold, ring_decisions | - |
| locked corners | 42.96 to 44.61 | 0 | | |

#### capture (R2)

| corner | `capture_slack_ps` | `capture_setup_slack_ps` | `capture_hold_slack_ps` | `demux_ok` | rows met | rows missed |
|---|---|---|---|---|---|---|
| ss_cold_rlo | 30.55 | 30.55 | 38.35 | 1 | capture_slack_short, demux_bytes | - |
| ss_cold_rlo_clo | 31.57 | 31.57 | 39.87 | 1 | capture_slack_short, demux_bytes | - |
| ss_hot_rlo_clo | 23.91 | 23.91 | 37.08 | 1 | capture_slack_short, demux_bytes | - |
| ff_hot_rlo_clo | 43.47 | 43.47 | 44.19 | 1 | capture_slack_short, demux_bytes | - |
| ff_hot_rhi_chi | 41.81 | 41.81 | 43.36 | 1 | capture_slack_short, demux_bytes | - |
| ff_cold_rlo_clo | 47.01 | 52.08 | 47.01 | 1 | capture_slack_short, demux_bytes | - |
| ff_cold_rhi_chi | 46.25 | 51.38 | 46.25 | 1 | capture_slack_short, demux_bytes | - |
| locked corners | 22.63 to 47.01 | 22.63 to 52.08 | 35.49 to 47.01 | 1 | | |

#### mux

| corner | `mux_sel_d_ps` | `mux_clk_d_ps` | `mux_func_ok` | rows met | rows missed |
|---|---|---|---|---|---|
| ss_cold_rlo | 35.24 | 8.186 | 1 | budget_mux_latch | budget_mux_sel |
| ss_cold_rlo_clo | 34.77 | 8.019 | 1 | budget_mux_latch | budget_mux_sel |
| ss_hot_rlo_clo | 38.81 | 8.464 | 1 | budget_mux_latch | budget_mux_sel |
| ff_hot_rlo_clo | 29.72 | 5.706 | 1 | budget_mux_latch | budget_mux_sel |
| ff_hot_rhi_chi | 30.05 | 5.811 | 1 | budget_mux_latch | budget_mux_sel |
| ff_cold_rlo_clo | 24.64 | 4.86 | 1 | budget_mux_latch | budget_mux_sel |
| ff_cold_rhi_chi | 24.91 | 4.949 | 1 | budget_mux_latch | budget_mux_sel |
| locked corners | 24.64 to 39.32 | 4.86 to 8.638 | 1 | | |


## What the crossings show

**The CTLE's least peaking lies outside the locked corners.** At ss_hot_rlo_clo the CTLE peaks 7.54 dB at
code 7 and the rx 6.86 dB at its worst slicer input, against 7.85 and 7.16 dB at ss_hot_rlo, the locked
corners' least. Both rows still hold (6 dB), `rx_peaking` by 0.86 dB. The locked slow corners all take
cscale 1.1, while the CTLE's zero capacitors hurt the peaking at 0.9. The same holds cold: 8.39 dB at
ss_cold_rlo_clo against 8.80 dB at ss_cold_rlo.

**The summer's tap step at ff_cold_rhi_chi takes 23.06 ps**, 0.06 ps over the 23 ps budget. The row
`budget_tap_settle` holds at the slow corners only, where the crossings give 15.9 to 17.5 ps. At fast
devices the summer's gain is highest (1.166) and its output pole lowest (18.6 GHz), and high R and C
slow the step further. The tap-2 loop it serves is shorter at the fast corners. The StrongARM's clock to
output is 20.4 ps and the mux-latch's clock to d 4.9 ps there, against 32.8 and 8.5 ps at ss_hot_rlo_clo,
where the lane measured the whole loop at 78.4 ps of its 125 ps. We have not run the lane at
ff_cold_rhi_chi.

**The CTLE's servo keeps 0.165 V at ss_cold_rlo**, 15 mV over the 0.15 V of `ctle_servo_headroom` and
9 mV under the locked corners' least (0.174 V at ss_cold). Low R raises the bias current, and the cold
slow devices need the most gate drive. The summers' servo keeps 0.286 V there (locked least 0.297 V).

**The bias block's outputs reach 28.7 uA** into each summer and 26.5 uA into the CTLE at ff_hot_rlo_clo,
against at most 26.9 and 24.6 uA at the locked corners. The crossings raise only the top of the spread.
No row holds the current, and the servos' headroom above includes its effect.

**The CTLE's output common mode spans 0.4695 to 0.524 V** (ff_hot_rhi_chi, ff_cold_rlo_clo), inside the
summers' window of 0.45 to 0.55 V, against 0.4741 to 0.522 V at the locked corners.

**The mux-latch's sel to d misses its 20 ps budget at every crossing**, 24.6 to 38.8 ps, as it does at
every locked corner (39.3 ps at ss_hot). The miss is on the pending list with three recorded attempts;
no crossing makes it worse than ss_hot.

The summers' common-mode error grows to 0.9 mV at ff_hot_rhi_chi (0.48 mV at the locked corners, against
a limit of 10 mV), and their tap LSB falls to 1.334 mV (1.382 mV), which no row holds. The StrongARM and
DACs, clock buffer, ring and capture stay within the locked corners' range at every crossing. Only
ff_cold_rlo_clo is faster than ff_cold, by 0.004 ps of clock edge and 0.04 ps of clock to output.

## The lane at the worst crossings

ss_hot_rlo_clo is the crossing of least peaking, least capture slack and slowest StrongARM of the seven,
so we ran the whole lane there (`python3 benches/crossed.py --lane ss_hot_rlo_clo --dir build/crossed` on
commit 4c4a5ae, run folder `build/crossed/ss_hot_rlo_clo/lane`, 734 CPU-s). We also ran it at
ff_hot_rlo_clo, the fast devices at the low supply, which no locked lane takes (commit 43653cc, run
folder `build/crossed/ff_hot_rlo_clo/lane`, 3,071 CPU-s). Each checked 508 bits of PRBS7, which proves no
low error rate. The model's figures are from each run's own fit file, with 1 mV rms noise and 0.5 ps rms
jitter.

| figure | limit | ss_hot_rlo_clo | ff_hot_rlo_clo | ss_hot_rlo (CI, commit d5010be) | from |
|---|---|---|---|---|---|
| `eye_inner_mv` | >= 30 mV | 211.3 | 217.6 | 226.4 | schematic |
| `bit_errors` of `bits_checked` | 0 of >= 508 | 0 of 508 | 0 of 508 | 0 of 508 | schematic |
| `latency_ui` | <= 12 UI | 9.632 | 9.453 | 9.652 | schematic |
| `capture_slack_ps` | >= 10 ps | 38.46 | 62.41 | 36.76 | schematic |
| `handover_slack_ps` | >= 100 ps | 219.8 | 227.9 | 218.9 | schematic |
| `model_err_pct` | <= 20 % | 1.40 | 2.12 | 3.39 | model and schematic |
| `energy_pj` | (held at tt) | 0.212 | 0.239 | - | schematic |
| `tap2_loop_ps` | 125 ps | 78.4 | 60.9 | - | schematic |
| CTLE code, h1, h2, h3 codes | | 7, 12, 2, 2 | 7, 10, 1, 2 | 7, -, -, - | model |
| model `train_cycles`, flags | <= 50,000, 0 | 4,477, 0 | 3,683, 0 | 3,670, 0 | model |
| model `eye_width_ui` | >= 0.3 UI | 0.742 | 0.751 | 0.758 | model |

The model rows of the CI column come from the blocks bench's model at ss_hot_rlo, those of the crossings
from the lanes' own fit files. The eye at ss_hot_rlo_clo is 15 mV under ss_hot_rlo's, and every row
holds with room. The lane at ff_hot_rlo_clo took 3,071 CPU-s, four times the ss_hot_rlo_clo lane and three times ff_cold's in CI. Its
transient needed 247,412 Newton iterations over 16,651 time points, 1,917 of them rejected, against
38,317 over 9,024 with 2 rejected at ss_hot_rlo_clo. We have not found the cause.

## Not run

The model part of the blocks bench (`train_time`, `train_flags`, `eye_width`, `ctle_code`), with its
compression and kickback benches, ran only inside the two lanes. The calibration bench (R3), the capture
bench at pair_wire 2 and the wire-load study were not run at the crossings, nor the slow devices at the
high supply or tt with its passives at the extremes. The mismatch bench is not built yet.
