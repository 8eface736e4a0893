# Crossed corners

The five locked corners (tt, ss_hot, ss_hot_rlo, ss_cold, ff_cold) pair process, supply, temperature and
the passives' spread in fixed ways: the slow corners take the low supply with cscale 1.1, and the fast
corner takes the high supply, the cold end and high R with low C. The specification's ranges (0.7 V
+-5 %, 0 to 105 C, ss, tt and ff devices, rscale 1 +- 0.2, cscale 1 +- 0.1) also allow crossings that no
locked corner takes. We run each block's shortest bench at seven of them and record here what each
figure does and whether each row's limit holds there. The study runs outside CI and gates nothing; one of
its cases, the lane at ff_cold_rhi_chi, is held in the sign-off by the row `held_nets_crossed` (ff_cold
with cscale 1.1). The locked table is unchanged.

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
| CTLE with cal on (R3) | bench `cal` (`benches/ctle_cal.sp`) | `meas_ctle.measure_cal` |

It prints every figure as `corner bench name = value`, then one line a row: the row's limit from
`signoff/unaroll.limits.toml` or `signoff/unaroll.toml`, and whether the figure is inside it. A row that
the configuration holds at some corners only (the design budgets at the slow corners) is printed at every
crossing with those corners named. The run folder keeps `figures.txt`, `rows.txt`, `tables.md` and
`run.txt` (command, commit, wall and CPU time). A bench that cannot run fails the study with a non-zero
exit; a row's limit missed does not. `--corners` takes crossed or locked names, `--benches` some benches,
`--lane NAME` runs the whole lane at a crossed corner (`benches/lane.py`, after `make model`), `--blocks
NAME` the whole blocks bench there, with the model's training at every CTLE code, and `--list` prints the
table below. The whole runs keep their figures and the rows of their bench, judged as above, in
`figures.txt` and `rows.txt` of their run folder.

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
| CTLE | low R and low C | The peaking ceiling 1 + gm Rs/2 falls with Rs, and the zero 1/(pi Rs Cs) rises with both, so less of the boost lands below 8 GHz. The lighter load gives back less than the zero costs: 12.25 dB against 12.68 dB at ss_hot_rlo (code 7, commit 3414c52) when only cscale moves from 1.1 to 0.9. | ss_hot_rlo_clo, ss_cold_rlo_clo, ff_hot_rlo_clo |
| CTLE servo | low R, cold slow devices | The bias current goes as 1/R, and cold slow devices need the most gate drive, so the servo's tail keeps the least drain-source voltage. | ss_cold_rlo |
| bias | low R (most current), high R (least) | The Vt-difference cell sets its current as a voltage over Rer. | ff_hot_rlo_clo, ff_hot_rhi_chi, ff_cold_rhi_chi |
| summer | low R for gain and LSB, high R and C for the tap step | Its gain is gm RL; its tap step settles through RL and the output's load. At fast devices on the high supply the idle tap pair's floating common source adds a slow tail (What the crossings show). | ss_hot_rlo_clo, ff_hot_rlo_clo, ff_cold_rhi_chi |
| StrongARM and DACs | low R and high C at slow devices | The thresholds are resistor ratios to vdd and hardly move with R or C. h1 and the error threshold reach least at slow hot devices at the low supply, and clock to output slows with load. The locked ss corners hold these extremes; the crossings check the cold and fast sides. | ss_cold_rlo, ff_hot_rhi_chi |
| clock buffer, mux | high C at slow devices | The locked ss_hot holds this extreme. The crossings check the fast devices at the low supply. | ff_hot_rhi_chi |
| mux-latch keeper (L5) | high C at fast devices on the high supply | A demux flop's master that opens onto a held decision net draws from it hardest at fast devices, and the high capacitors lengthen the fight. | ff_cold_rhi_chi |
| ring (R1), capture (R2) | low C at fast devices (hold), high C at slow devices (setup) | The hold side is fastest at ff_cold's low C; the crossings add the low supply at either temperature. | ff_cold_rlo_clo, ff_hot_rlo_clo, ss_hot_rlo_clo |

## Results

All seven crossings: `make crossed` on commit 3414c52 (two jobs), run folder `build/crossed`, 381 s of
wall and 757 CPU-s. The locked corners' range in each table comes from a reference run of the same
benches on the same commit (`python3 benches/crossed.py --jobs 1 --corners
tt,ss_hot,ss_hot_rlo,ss_cold,ff_cold --dir build/crossed-locked`, 546 CPU-s). No bench failed to run at
any crossing. Figures are from the schematic. The first run of this study, on commit 48121f5 before the
CTLE's peaking ceiling was raised, is in git's history of this file.

The rows `budget_sa_clk_q`, `budget_tap_settle`, `budget_mux_sel` and `budget_mux_latch` are held at the
slow corners only, as the design budgets them. At the ff crossings their columns compare the figure with
the budget's number for information.

#### CTLE

| corner | `ctle_peak_db` | `ctle_dc_c7_db` | `ctle_cm_v` | `ctle_servo_vds_v` | rows met | rows missed |
|---|---|---|---|---|---|---|
| ss_cold_rlo | 13.68 | -8.166 | 0.4791 | 0.1646 | ctle_peak, ctle_cm_window, ctle_servo_headroom | - |
| ss_cold_rlo_clo | 13.11 | -8.166 | 0.4791 | 0.1646 | ctle_peak, ctle_cm_window, ctle_servo_headroom | - |
| ss_hot_rlo_clo | 12.25 | -8.522 | 0.4769 | 0.203 | ctle_peak, ctle_cm_window, ctle_servo_headroom | - |
| ff_hot_rlo_clo | 13.89 | -9.261 | 0.4728 | 0.2267 | ctle_peak, ctle_cm_window, ctle_servo_headroom | - |
| ff_hot_rhi_chi | 16.21 | -9.36 | 0.4695 | 0.2373 | ctle_peak, ctle_cm_window, ctle_servo_headroom | - |
| ff_cold_rlo_clo | 15.05 | -8.996 | 0.524 | 0.2327 | ctle_peak, ctle_cm_window, ctle_servo_headroom | - |
| ff_cold_rhi_chi | 17.83 | -8.934 | 0.522 | 0.2415 | ctle_peak, ctle_cm_window, ctle_servo_headroom | - |
| locked corners | 12.68 to 17.23 | -9.101 to -8.522 | 0.4741 to 0.522 | 0.1737 to 0.2415 | | |

#### bias

| corner | `bias_ictle_ua` | `bias_isum0_ua` | `bias_isum3_ua` | rows met | rows missed |
|---|---|---|---|---|---|
| ss_cold_rlo | 21.56 | 23.29 | 23.29 | - | - |
| ss_cold_rlo_clo | 21.56 | 23.29 | 23.29 | - | - |
| ss_hot_rlo_clo | 24.57 | 26.92 | 26.92 | - | - |
| ff_hot_rlo_clo | 26.54 | 28.66 | 28.66 | - | - |
| ff_hot_rhi_chi | 18.39 | 19.8 | 19.8 | - | - |
| ff_cold_rlo_clo | 24.26 | 26.16 | 26.16 | - | - |
| ff_cold_rhi_chi | 16.59 | 18 | 18 | - | - |
| locked corners | 14.66 to 24.57 | 15.71 to 26.92 | 15.71 to 26.92 | | |

#### summer

| corner | `summer_gain` | `summer_pole_ghz` | `summer_tap_settle_ps` | `summer_tap_lsb_mv` | `summer_tap_step_min_mv` | `summer_cm_err_mv` | `summer_servo_vds_v` | rows met | rows missed |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_rlo | 1.051 | 41.78 | 18.03 | 1.377 | 1.275 | 0.732 | 0.2863 | budget_tap_settle, summer_cm, summer_servo_headroom | - |
| ss_cold_rlo_clo | 1.051 | 44.61 | 16.94 | 1.377 | 1.275 | 0.732 | 0.2863 | budget_tap_settle, summer_cm, summer_servo_headroom | - |
| ss_hot_rlo_clo | 1.003 | 38.26 | 19.43 | 1.406 | 1.11 | 0.144 | 0.3252 | budget_tap_settle, summer_cm, summer_servo_headroom | - |
| ff_hot_rlo_clo | 1.004 | 36.09 | 16.18 | 1.344 | 1.196 | 0.723 | 0.3514 | budget_tap_settle, summer_cm, summer_servo_headroom | - |
| ff_hot_rhi_chi | 1.036 | 22.54 | 21.66 | 1.334 | 1.217 | 0.899 | 0.3645 | budget_tap_settle, summer_cm, summer_servo_headroom | - |
| ff_cold_rlo_clo | 1.082 | 34.91 | 15.75 | 1.409 | 1.333 | 0.098 | 0.3576 | budget_tap_settle, summer_cm, summer_servo_headroom | - |
| ff_cold_rhi_chi | 1.166 | 18.63 | 23.26 | 1.411 | 1.346 | 0.118 | 0.3675 | summer_cm, summer_servo_headroom | budget_tap_settle |
| locked corners | 1.003 to 1.166 | 20.08 to 36.04 | 18.66 to 22.74 | 1.382 to 1.411 | 1.11 to 1.346 | 0.004 to 0.483 | 0.2969 to 0.3675 | | |

#### StrongARM and DACs

| corner | `h1_zero_mv` | `h1_max_mv` | `h1_step_max_mv` | `h1_step_min_mv` | `err_thr_max_mv` | `trim_range_mv` | `sa_clk_q_ps` | rows met | rows missed |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_rlo | 0.3812 | 125 | 2.249 | 1.891 | 487.9 | 59.29 | 31.07 | trim_range, h1_zero, h1_range, h1_step, h1_monotonic, err_thr_reach, budget_sa_clk_q | - |
| ss_cold_rlo_clo | 0.2942 | 125.2 | 2.247 | 1.903 | 489.1 | 59.56 | 30.34 | trim_range, h1_zero, h1_range, h1_step, h1_monotonic, err_thr_reach, budget_sa_clk_q | - |
| ss_hot_rlo_clo | 0.5058 | 124.3 | 2.241 | 1.883 | 484 | 59.58 | 32.83 | trim_range, h1_zero, h1_range, h1_step, h1_monotonic, err_thr_reach, budget_sa_clk_q | - |
| ff_hot_rlo_clo | 0.2165 | 127.6 | 2.309 | 1.928 | 504.5 | 60.2 | 23.86 | trim_range, h1_zero, h1_range, h1_step, h1_monotonic, err_thr_reach, budget_sa_clk_q | - |
| ff_hot_rhi_chi | 0.1699 | 128.5 | 2.371 | 1.932 | 506.9 | 60.04 | 24.42 | trim_range, h1_zero, h1_range, h1_step, h1_monotonic, err_thr_reach, budget_sa_clk_q | - |
| ff_cold_rlo_clo | 0.1942 | 143 | 2.569 | 2.167 | 573.1 | 66.58 | 19.95 | trim_range, h1_zero, h1_range, h1_step, h1_monotonic, err_thr_reach, budget_sa_clk_q | - |
| ff_cold_rhi_chi | 0.1588 | 143.6 | 2.56 | 2.184 | 576.9 | 66.61 | 20.41 | trim_range, h1_zero, h1_range, h1_step, h1_monotonic, err_thr_reach, budget_sa_clk_q | - |
| locked corners | 0.1441 to 0.3727 | 123.9 to 144.6 | 2.241 to 2.592 | 1.882 to 2.195 | 482.8 to 579.9 | 59.26 to 66.82 | 19.99 to 33.69 | | |

#### clock buffer

| corner | `clkbuf_edge_ps` | `clkbuf_delay_ps` | rows met | rows missed |
|---|---|---|---|---|
| ss_cold_rlo | 9.235 | 18.08 | budget_clk_edge | - |
| ss_cold_rlo_clo | 9.041 | 17.36 | budget_clk_edge | - |
| ss_hot_rlo_clo | 10.87 | 19.32 | budget_clk_edge | - |
| ff_hot_rlo_clo | 8.43 | 14.5 | budget_clk_edge | - |
| ff_hot_rhi_chi | 8.581 | 15 | budget_clk_edge | - |
| ff_cold_rlo_clo | 6.888 | 12.3 | budget_clk_edge | - |
| ff_cold_rhi_chi | 7.004 | 12.68 | budget_clk_edge | - |
| locked corners | 6.892 to 11.12 | 12.3 to 20.12 | | |

#### rx (R9)

| corner | `rx_peak_db` | rows met | rows missed |
|---|---|---|---|
| ss_cold_rlo | 13.2 | rx_peaking | - |
| ss_cold_rlo_clo | 12.63 | rx_peaking | - |
| ss_hot_rlo_clo | 11.56 | rx_peaking | - |
| ff_hot_rlo_clo | 13.07 | rx_peaking | - |
| ff_hot_rhi_chi | 15.05 | rx_peaking | - |
| ff_cold_rlo_clo | 14.18 | rx_peaking | - |
| ff_cold_rhi_chi | 16.54 | rx_peaking | - |
| locked corners | 11.99 to 15.95 | | |

#### ring (R1)

| corner | `ring_margin_ps` | `ring_errors` | rows met | rows missed |
|---|---|---|---|---|
| ss_cold_rlo | 45 | 0 | ring_hold, ring_decisions | - |
| ss_cold_rlo_clo | 44.82 | 0 | ring_hold, ring_decisions | - |
| ss_hot_rlo_clo | 46.01 | 0 | ring_hold, ring_decisions | - |
| ff_hot_rlo_clo | 45.44 | 0 | ring_hold, ring_decisions | - |
| ff_hot_rhi_chi | 45.57 | 0 | ring_hold, ring_decisions | - |
| ff_cold_rlo_clo | 43.78 | 0 | ring_hold, ring_decisions | - |
| ff_cold_rhi_chi | 43.72 | 0 | ring_hold, ring_decisions | - |
| locked corners | 43.71 to 46.56 | 0 | | |

#### capture (R2)

| corner | `capture_slack_ps` | `capture_setup_slack_ps` | `capture_hold_slack_ps` | `demux_ok` | rows met | rows missed |
|---|---|---|---|---|---|---|
| ss_cold_rlo | 28.61 | 28.61 | 39.55 | 1 | capture_slack_short, demux_bytes | - |
| ss_cold_rlo_clo | 29.61 | 29.61 | 40.86 | 1 | capture_slack_short, demux_bytes | - |
| ss_hot_rlo_clo | 21.65 | 21.65 | 39.11 | 1 | capture_slack_short, demux_bytes | - |
| ff_hot_rlo_clo | 41.59 | 41.59 | 45.47 | 1 | capture_slack_short, demux_bytes | - |
| ff_hot_rhi_chi | 39.92 | 39.92 | 44.65 | 1 | capture_slack_short, demux_bytes | - |
| ff_cold_rlo_clo | 48.14 | 50.55 | 48.14 | 1 | capture_slack_short, demux_bytes | - |
| ff_cold_rhi_chi | 47.42 | 49.85 | 47.42 | 1 | capture_slack_short, demux_bytes | - |
| locked corners | 20.36 to 48.14 | 20.36 to 50.55 | 37.64 to 48.14 | 1 | | |

#### mux

| corner | `mux_sel_d_ps` | `mux_clk_d_ps` | `mux_func_ok` | rows met | rows missed |
|---|---|---|---|---|---|
| ss_cold_rlo | 37.29 | 9.106 | 1 | budget_mux_latch | budget_mux_sel |
| ss_cold_rlo_clo | 36.8 | 8.926 | 1 | budget_mux_latch | budget_mux_sel |
| ss_hot_rlo_clo | 41.07 | 9.595 | 1 | budget_mux_latch | budget_mux_sel |
| ff_hot_rlo_clo | 31.57 | 6.454 | 1 | budget_mux_latch | budget_mux_sel |
| ff_hot_rhi_chi | 31.9 | 6.585 | 1 | budget_mux_latch | budget_mux_sel |
| ff_cold_rlo_clo | 26.22 | 5.845 | 1 | budget_mux_latch | budget_mux_sel |
| ff_cold_rhi_chi | 26.49 | 5.98 | 1 | budget_mux_latch | budget_mux_sel |
| locked corners | 26.22 to 41.59 | 5.845 to 9.786 | 1 | | |

#### calibration (R3)

| corner | `cal_residual_mv` | `cal_residual_mean_mv` | `cal_open_mv` | rows met | rows missed |
|---|---|---|---|---|---|
| ss_cold_rlo | 0.005837 | -2.808e-06 | 375 | cal_isolation | - |
| ss_cold_rlo_clo | 0.005334 | 3.568e-06 | 374.9 | cal_isolation | - |
| ss_hot_rlo_clo | 0.3685 | 0.0003571 | 360.3 | cal_isolation | - |
| ff_hot_rlo_clo | 0.3904 | -8.372e-06 | 354.7 | cal_isolation | - |
| ff_hot_rhi_chi | 1.792 | -0.006383 | 363.9 | cal_isolation | - |
| ff_cold_rlo_clo | 0.002231 | -7.147e-07 | 396 | cal_isolation | - |
| ff_cold_rhi_chi | 0.01823 | -6.203e-05 | 410.9 | cal_isolation | - |
| locked corners | 0.01648 to 1.705 | -0.006094 to -3.992e-05 | 363 to 403.7 | | |

### The blocks bench with the model

The whole blocks bench at each crossing and, for reference, at each locked corner (`python3
benches/crossed.py --blocks NAME --dir build/crossed`, or `--dir build/crossed-locked` for a locked one,
commit 3414c52, 60 to 70 CPU-s each): every block again, then the model trained by the Verilated logic at
every CTLE code on the corner's own fit file. `train_cycles` is the worst of the 20 seeds at the chosen
code; the reset columns train from the control register's reset code.

| corner | CTLE code | `train_cycles`, flags | `eye_width_ui` | `eye_inner_mv` | h1 code | `codes_trained` | reset: cycles, flags | rows missed |
|---|---|---|---|---|---|---|---|---|
| ss_cold_rlo | 5 | 5,987, 0 | 0.747 | 178.7 | 2 | 8 | 3,552, 0 | - |
| ss_cold_rlo_clo | 6 | 7,408, 0 | 0.750 | 177.5 | 1 | 8 | 3,066, 0 | ctle_code (stretch) |
| ss_hot_rlo_clo | 6 | 6,243, 0 | 0.761 | 152.7 | 3 | 8 | 3,667, 0 | ctle_code (stretch) |
| ff_hot_rlo_clo | 5 | 12,771, 0 | 0.757 | 141.7 | 1 | 7 | 5,344, 0 | codes_trained |
| ff_hot_rhi_chi | 3 | 7,421, 0 | 0.740 | 179.0 | 2 | 8 | 4,090, 0 | - |
| ff_cold_rlo_clo | 5 | 6,499, 0 | 0.762 | 167.1 | 0 | 7 | 5,984, 0 | codes_trained |
| ff_cold_rhi_chi | 2 | 8,061, 0 | 0.743 | 170.4 | 3 | 8 | 3,552, 0 | budget_tap_settle (not held at ff) |
| tt | 3 | 6,128, 0 | 0.756 | 161.0 | 2 | 8 | 4,704, 0 | - |
| ss_hot | 3 | 7,421, 0 | 0.742 | 180.0 | 3 | 8 | 6,624, 0 | - |
| ss_hot_rlo | 6 | 6,781, 0 | 0.758 | 171.1 | 3 | 8 | 2,784, 0 | ctle_code (stretch) |
| ss_cold | 3 | 7,421, 0 | 0.740 | 216.4 | 1 | 8 | 4,448, 0 | - |
| ff_cold | 3 | 7,421, 0 | 0.750 | 195.5 | 2 | 8 | 5,344, 0 | - |

### The lane at four crossings

The whole transistor lane (`python3 benches/crossed.py --lane NAME --dir build/crossed`, commit 3414c52,
run folders `build/crossed/NAME/lane`, 291 to 305 CPU-s each) at the crossing of least peaking and least
capture slack (ss_hot_rlo_clo), the fast devices hot at the low supply (ff_hot_rlo_clo), the summer's
slowest tap step and the fast flops' hardest fight with the held decision nets (ff_cold_rhi_chi), and the
slowest cold CMOS with the most bias current (ss_cold_rlo). Each checked 508 bits of PRBS7, which proves
no low error rate. The model's figures are from each run's own fit file, with 1 mV rms noise and 0.5 ps
rms jitter. Every lane row held at every one of them. At ss_cold_rlo the lane's operating point came by
the runner's second method (gmin stepping), as it does where Newton from the nodesets fails.

| figure | limit | ss_hot_rlo_clo | ff_hot_rlo_clo | ff_cold_rhi_chi | ss_cold_rlo | from |
|---|---|---|---|---|---|---|
| `eye_inner_mv` | >= 30 mV | 162.9 | 147.9 | 183.9 | 193.7 | schematic |
| `bit_errors` of `bits_checked` | 0 of >= 508 | 0 of 508 | 0 of 508 | 0 of 508 | 0 of 508 | schematic |
| `latency_ui` | <= 12 UI | 9.556 | 9.361 | 9.293 | 9.508 | schematic |
| `capture_slack_ps` | >= 10 ps | 36.2 | 60.5 | 69.8 | 43.3 | schematic |
| `handover_slack_ps` | >= 100 ps | 219.9 | 227.8 | 229.8 | 218.9 | schematic |
| `held_sag_mv` | <= 65 mV | 51.9 | 52.8 | 58.3 | 50.5 | schematic |
| `err_runt_mv`, `err_resolve_ps` | <= 65 mV, <= 90 ps | 17.1, 69.7 | 21.2, 53.0 | 25.2, 42.0 | 18.3, 67.0 | schematic |
| `tap2_loop_ps` | 125 ps (slow corners) | 82.6 | 63.5 | 64.2 | 76.8 | schematic |
| `energy_pj` | (held at tt) | 0.214 | 0.241 | 0.199 | 0.202 | schematic |
| `model_err_pct` | <= 20 % | 0.46 | 1.40 | 4.06 | 2.07 | model and schematic |
| CTLE code; h1, h2, h3 codes | | 6; 3, -3, -1 | 5; 1, -2, 0 | 2; 3, 0, 1 | 5; 2, -5, -1 | model |
| model `train_cycles`, flags | <= 50,000, 0 | 4,362, 0 | 4,208, 0 | 4,477, 0 | 4,618, 0 | model |
| model `eye_width_ui` | >= 0.3 UI | 0.754 | 0.757 | 0.743 | 0.747 | model |

## What the crossings show

**The lane's transient stopped at ff_cold_rhi_chi**, at 10.2 ns with "timestep too small" on the node
behind the channel's lossless line (commit 5cdb52c). The line carried rel=10, which thins the
breakpoints it sets; with ngspice's default the lane runs there and costs about 17 % more time points
everywhere (doc/design-notes.md, Channel, item 6). The channel's pulse reader now drops the rows that
ngspice prints at one time just past a breakpoint.

**A held decision net rose 65.1 mV at ff_cold_rhi_chi** against the row held_nets' 65 mV, with the
channel mended (`signoff sim signoff/unaroll.toml lane --corner ff_cold --at cscale=1.1`): d3, held low,
while a demux flop's master opened onto it. The fast flops fight the keeper hardest, and the high
capacitors slow the fight's end. The keeper's nmos went from 3 fins to 4: 58.3 mV there, and clk -> d
9.79 ps at ss_hot against its 10 ps budget (doc/notes/digital.md, round 4). The row `held_nets_crossed`
holds the lane's held_sag_mv at ff_cold with cscale 1.1, which is this crossing, in every sign-off run;
it also runs the lane whose transient once stopped.

**CTLE code 0 does not train at ff_hot_rlo_clo and ff_cold_rlo_clo**, so `codes_trained` is 7 there
against its row's 8. With the least peaking and the least DC gain (-9.2 dB at ff_hot_rlo_clo), T+ settles
at 30 codes and T- at 8; their sum, 38, stays under twice the least data level (20 codes), no window
counts towards done, and the adaptation time-out raises `adapt_fail`, as that test means to
(doc/training.md). At ss_hot_rlo_clo the sum is 42 and code 0 trains with a 32.8 mV eye; at
ff_hot_rlo_clo the ISI-only eye at code 0 is 27.3 mV, under the 30 mV of eye_inner. Every code from 1
up trains there, and the model chooses code 5 at both crossings, whose lanes are above. A lower least
level would let the logic train a lane with a fifth of its signal, which the fault
`model_termination_5_ohm` relies on it to refuse; the case is on the pending list.

**The summer's tap step takes 23.26 ps at ff_cold_rhi_chi**, 0.26 ps over the 23 ps that the design
budgets at the slow corners, where the crossings give 16.9 to 19.4 ps. Only tap 2's rising step is slow
(14.6 to 16.9 ps for the other three). Its last 4 % comes over about 100 ps: the sign switch leaves the
idle tap pair's common source (t2b) floating, and at fast devices on the high supply that node follows
whichever output its pair's on-device connects it to, so after each decision it charges from the output
(42 mV, through a device in triode) and draws about 1.4 uA from it while it does (a scratch copy of the
summer_tap deck at ff_cold_rhi_chi on commit 73703dc, build/dev/tapff). At the slow corners the node sits at vdd - Vt,
below both outputs, and does not move. The tap-2 loop it serves is 64.2 ps of 125 in the lane there;
every lane row holds. The budget row stays at the slow corners, as the architecture states it.

**The CTLE's least peaking lies outside the locked corners.** At ss_hot_rlo_clo the CTLE peaks 12.25 dB
at code 7 and the rx 11.56 dB at its worst slicer input, against 12.68 and 11.99 dB at the locked
corners' least; ss_hot_rlo_clo's lane chooses code 6, as ss_hot_rlo does. The locked slow corners all take
cscale 1.1, while the CTLE's zero capacitors cost peaking at 0.9. The model chooses code 6 at ss_cold_rlo_clo too, one over the stretch row
ctle_code's 5, as at ss_hot_rlo (signoff/pending, l7_ctle_top_code).

**The CTLE's servo keeps 0.165 V at ss_cold_rlo**, 15 mV over the 0.15 V of `ctle_servo_headroom` and
9 mV under the locked corners' least (0.174 V at ss_cold). Low R raises the bias current, and the cold
slow devices need the most gate drive. The summers' servo keeps 0.286 V there (locked least 0.297 V).

**The bias block's outputs reach 28.7 uA** into each summer and 26.5 uA into the CTLE at ff_hot_rlo_clo,
against at most 26.9 and 24.6 uA at the locked corners. No row holds the current, and the servos' headroom
above includes its effect.

**The mux-latch's sel to d misses its 20 ps budget at every crossing**, 26.2 to 41.1 ps, as it does at
every locked corner (41.6 ps at ss_hot). The miss is on the pending list with three recorded attempts; no
crossing makes it worse than ss_hot.

The calibration residual grows to 1.79 mV at ff_hot_rhi_chi (1.71 mV at the locked corners, against a
limit of 8 mV), the summers' common-mode error to 0.9 mV (0.48 mV), and their tap LSB falls to 1.334 mV
(1.382 mV), which no row holds. The StrongARM and DACs, clock buffer, ring and capture stay within the
locked corners' range at every crossing, and the capture bench's least slack, 21.7 ps at ss_hot_rlo_clo,
is above ss_hot's 20.4 ps.

## Not run

The mismatch bench, the capture bench at pair_wire 2 and the wire-load study were not run at the
crossings, nor the slow devices at the high supply or tt with its passives at the extremes. The lane ran
at four of the seven crossings.
