# Unaroll

Unaroll is a 16 Gb/s NRZ receiver slice for links between accelerators across a board, on the ASAP7
predictive FinFET kit at 0.7 V (5 % either way), 0 to 105 C. It runs from the pad, behind a board channel
that loses 16 dB at 8 GHz, to a 16-bit word at 1 GHz. A CTLE feeds four quarter-rate slices on 4 GHz
phases. The first DFE tap is unrolled: each slice decides with a pair of StrongARMs at +h1 and -h1, and a
mux-latch picks one with the previous slice's decision. Taps 2 and 3 are current-summed ahead of the pair.
Everything from the pad to an 8-bit byte at 2 GHz is hand-written transistor SPICE (`spice/`), simulated
pre-layout in ngspice 45; the 8:16 stage and the logic that trains the lane are SystemVerilog (`rtl/`).
The design is told in `doc/architecture.md`.

## Block diagram

```
 bench                           | receiver (spice/rx.sp)
                                 |
 driver --100n-- channel ------ pad -- term -- ctle ==+== slice0 (ck0)   --d0--+
 PRBS, 0.8 Vppd, RLGC, 2 vias,   |   50R,     c2..c0  +== slice1 (ck90)  --d1--+
 50R a side,     16 dB at 8 GHz, |   vcm      cal     +== slice2 (ck180) --d2--+-- demux 4:8 --> logic (rtl/, 1 GHz):
 20 ps edges     150 fF each end |                    +== slice3 (ck270) --d3--+   q7..q0        8:16, trim search,
                                 |  summer 0's output --- errslice (ck0) --e---+   eq1 eq0       SS-LMS, PRBS7/31,
 4 GHz phases -- clkdrv x4 ------+-- clkbuf x4 --> ck0..ck270: slices, errslice, demux   clkb, clkw    registers (APB4)
                                 |
                                 |  bias --20 uA--> ctle, summers 0..3
                                 |  codes from the logic's registers --> cd_* nets, static CMOS

 slice k:  summer(x - t2 D[n-2] - t3 D[n-3]) --> P StrongARM at +h1 (thrdac + trimdac) --+
                                             --> N StrongARM at -h1 (thrdac + trimdac) --+--> mux-latch --> d[n]
           sel of the mux-latch = d[n-1] from slice k-1, or forced (frc, fsel) in calibration
```

Leaf blocks, one file each in `spice/`: `channel`, `term`, `bias`, `ctle`, `clkbuf`, `summer`,
`strongarm`, `thrdac`, `trimdac`, `mux`, `demux`; the levels above are `slice.sp`, `errslice.sp` and
`rx.sp`. The bias block makes the only reference current, and no ideal source sits in `spice/`.
Behavioural twins with the same ports are in `spice/behav/`, for designing only.

## Results

Transistor schematic unless marked model or logic bench; no layout. The specification's rows, with the
figure at each locked corner and the run that made it (the keys under the table); "-" marks a corner the
row holds with no figure yet, and a blank one that the row does not hold. `make datasheet`
replaces this table with the sign-off run's figures and verdicts; `doc/datasheet.md` then holds every row.

<!-- results: begin -->
| row | limit | tt | ss_hot | ss_hot_rlo | ss_cold | ff_cold | from | run |
|---|---|---|---|---|---|---|---|---|
| channel_loss | 15.5 to 16.5 dB | 16.05 | 16.05 | 16.05 | 16.05 | 16.05 | schematic | ch |
| channel_pulse | <= 5 % | 0.0053 | 0.0053 | 0.0053 | 0.0053 | 0.0053 | schematic | ch |
| ctle_peak | >= 6 dB | 10.21 | 9.30 | 7.85 | 10.47 | 11.44 | schematic | fe |
| offset_pretrim (stretch) | printed, mV (tt, ss_hot_rlo, ff_cold) | - | | - | | - | schematic | not built: the mismatch bench |
| offset_trimmed | <= 8 mV (tt, ss_hot_rlo, ff_cold) | - | | - | | - | schematic | not built: the mismatch bench |
| trim_range | >= 40 mV | 62.8 | 59.3 | 59.4 | 59.3 | 66.8 | schematic | sl |
| h1_zero | <= 2 mV | 0.15 | 0.29 | 0.50 | 0.19 | 0.16 | schematic | sl |
| h1_range | >= 100 mV | 134.0 | 125.2 | 123.9 | 125.7 | 144.6 | schematic | sl |
| h1_step | <= 4 mV | 2.40 | 2.25 | 2.24 | 2.24 | 2.59 | schematic | sl |
| h1_monotonic | >= 0 mV | 2.03 | 1.90 | 1.88 | 1.92 | 2.20 | schematic | sl |
| err_thr_reach | >= 300 mV | 531.1 | 487.1 | 482.8 | 492.6 | 579.9 | schematic | sl |
| train_time | <= 50,000 word clocks | 4,720 | 6,640 | 3,837 | 6,551 | 5,271 | model | md |
| train_flags | <= 0 | 0 | 0 | 0 | 0 | 0 | model | md |
| eye_width | >= 0.3 UI | 0.760 | 0.771 | 0.756 | 0.750 | 0.744 | model | md |
| eye_inner_typ | >= 30 mV (tt) | 252.4 | | | | | schematic | ln |
| eye_inner | >= 30 mV | 252.4 | - | 150.5 | - | - | schematic | ln; the other corners to be filled from the sign-off run |
| bit_errors | <= 0 bits | - | - | - | - | - | schematic | to be filled from the sign-off run |
| bits_checked | >= 508 bits | - | - | - | - | - | schematic | to be filled from the sign-off run |
| capture_slack | >= 10 ps | - | - | - | - | - | schematic | to be filled from the sign-off run |
| latency | <= 12 UI | - | - | - | - | - | schematic | to be filled from the sign-off run |
| energy | <= 0.8 pJ/bit (tt) | - | | | | | schematic | to be filled from the sign-off run |
| energy_stretch (stretch) | <= 0.5 pJ/bit (tt) | - | | | | | schematic | to be filled from the sign-off run |
| model_agreement | <= 20 % | 40.2 | - | 35.3 | - | - | model and schematic | ag; to be filled from the sign-off run |
| eye_inner_wire2x (stretch) | >= 30 mV (ss_hot, pair_wire 2) | | - | | | | schematic | to be filled from the sign-off run |
| latency_wire2x (stretch) | <= 12 UI (ss_hot, pair_wire 2) | | - | | | | schematic | to be filled from the sign-off run |
| logic_failures | <= 0 checks | 1 | | | | | logic bench | lg |
| logic_scenarios | >= 7 | 14 | | | | | logic bench | lg |
| register_cycles (stretch) | printed, word clocks | 0.75 | | | | | logic bench | lg |
| flow_setup, flow_hold, flow_drc | >= 0 ns, >= 0 ns, <= 0 | | | | | | layout | not built: the logic's flow |
| pad_to_word_ui (goal) | latency + 16 x register_cycles UI, against the 20 UI stretch | - | | | | | schematic and logic bench | to be filled from the sign-off run |

Runs:

- **ch**: the channel's AC and pulse decks (`python3 benches/unaroll.py deck benches/channel_ac.sp`, and
  `meas_channel.measure` at each corner, folders `build/dev/channel/`); the channel has no corner spread
  (`doc/notes/channel.md`).
- **fe**: the blocks bench, `signoff sim signoff/unaroll.toml blocks --corner C` on commit 14cb794, folders
  `build/dev/front/so/C` (`doc/notes/ctle.md`).
- **sl**: the slicer part of the blocks bench on the round-3 slicer, `meas_slicer.measure` as
  `benches/blocks.py` calls it, folders `build/dev/slicer/r1-C` (`doc/notes/slicer.md`, round 3).
- **md**: the blocks bench, `signoff sim signoff/unaroll.toml blocks --corner C` on commit a5caef2, folders
  `build/dev/so/blocks-C`: the model on that corner's fit file, with compression and kickback, trained by
  the logic at each CTLE code (`doc/model.md`).
- **ln**: the 560-bit lanes of `make lane` on the blocks of commit 73bf239: `build/lane-tt`, read by meas/
  of commit 02865db over the +-2 ps window, and `build/lane-ss_hot_rlo`, the lane's own figure
  (`doc/model.md`, agreement table).
- **ag**: the model's replay of those two lanes on fit files with the small-signal chain alone, before the
  compression and kickback benches existed (`doc/model.md`).
- **lg**: `build/logic-bench/logic_bench` on stand-in fit files, commit cb56d5b (`doc/training.md`): one
  failed check, h1 two codes high in `training_tt`.
<!-- results: end -->

What is not met or not built stands in `signoff/pending`. The wire-load study's other corners, the
crossed corners and longer sweeps are recorded make targets and runs, outside CI.

## Commands

```
make lane    # the typical lane: 560 bits of PRBS7 through the channel at tt; prints its eye, latency and energy
make test    # the tests: meas/ and model/ (ctest), the project's own checks, the logic's lint, reset test and
             # unit tests, the register block against rtl/regs.rdl, the datasheet generator on a sample run
```

Each does its own set-up on a fresh machine: the Python packages of `requirements.txt` and the `meas/`
and `model/` builds. `make lane` runs one ngspice thread for about 17 CPU-minutes (17.1 for
`python3 benches/unaroll.py lane --corner tt` on commit 70329b4, `doc/model.md`, Results) and writes
`build/lane-tt/`; `make lane CORNER=ss_hot`
runs it at another corner. `make test` takes about a CPU-minute once `meas/` and `model/` are built (61
CPU-s on this commit).

Other targets: `make blocks` (every block at one corner, and the model on them), `make model`,
`make logic-bench`, `make model-plots`, `make bench-model`, `make lint`, `make rtl-reset`, `make rtl-unit`,
`make regs` (the register block and `doc/registers.md` from `rtl/regs.rdl`), `make plots`, `make eye`, and
`make datasheet` (`doc/datasheet.md` and the table above, from the last sign-off run).

**Sign-off.** `signoff run signoff/unaroll.toml` (`make signoff`) runs every bench at every corner it
names, plants the faults of `tests/cases/` and judges each row against the locked limits in
`signoff/unaroll.limits.toml`. The last line of its output is the verdict. Only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of unmet
figures and parts not built yet. While designing, `signoff sim signoff/unaroll.toml BENCH --corner C`
runs one bench at one corner.

## Tools

| tool | for |
|---|---|
| `signoff` | required: the project's sign-off |
| ngspice 45 with OSDI | every transistor bench |
| the ASAP7 kit under `$PDK_ROOT` (`asap7/models/ngspice`, `bsimcmg.osdi`) | the devices |
| python3 with NumPy | the bench scripts; matplotlib for the plots |
| systemrdl-compiler, peakrdl-regblock, peakrdl-markdown, peakrdl-cheader | the register block, its map and the model's register header |
| cmake and a C++17 compiler | `meas/`, `model/`, the logic bench |
| Verilator 5 | lint, the model and the logic bench |
| Icarus Verilog 13 | the logic's reset and unit tests |
| Yosys with its built-in `read_slang` | the register block as plain Verilog for Icarus |

## Benches

The sign-off (`signoff/unaroll.toml`) runs seven benches, each at every corner unless its rows name
fewer. CPU times are user plus system for one run on cores shared with other simulations.

| bench | command | what it runs | CPU a run |
|---|---|---|---|
| blocks | `benches/unaroll.py blocks` | channel; CTLE at every code loaded by its four summers; summer; StrongARM with its DACs (the P and N slicers' h1 tables, the error threshold through the error slicer, the trim's reach, clock to output); clock buffer; the rx's AC at every code; the chain's compression and the StrongARMs' kickback; then the corner's fit file and the model trained by the logic at each CTLE code | 185 to 240 s (commit a1b0f07, `doc/model.md`, Results) |
| lane | `benches/unaroll.py lane` | the corner's block figures, rx-level AC at every code, compression and kickback, its fit file and the logic trained on the model at each CTLE code; then the whole transistor lane, 560 bits of PRBS7 (508 checked), on the codes the logic found, and the model's replay of the same bits | 16.1 to 17.2 min, 18.8 to 20.3 at ff_cold (commit 70329b4, `doc/model.md`, Results) |
| capture | `benches/capture_check.py` | clock buffer, the capture flops' setup and hold, four mux-latches into the demux, at pair_wire 1 and 2 | 1.6 min (tt) |
| ring | `benches/ring_check.py` | the four-slice ring of StrongARM pairs and mux-latches | 58 s (tt, commit 65d24e6) |
| cal | `benches/unaroll.py cal` | the CTLE and its summers with cal on, PRBS31 at 0.8 Vppd on the pads | 0.8 min (tt) |
| mux | `benches/unaroll.py mux` | the mux-latch's delays, at the slow corners of its budget rows | 0.9 min (ss_hot) |
| logic | `make logic-bench` | the Verilated logic in closed loop with the model's lane, on the fit files in `tests/cases/` | 132 s with its build |

The planted faults of `tests/cases/` are patches that the sign-off applies to a copy of the project.
`r1_latch_transparent` (a mux-latch that never holds) must fail `ring_hold`, `r2_wrong_edge` (d0 captured
on ck90) `capture_slack_short`, `r6_stuck_threshold_bit` (the error DAC's top bit tied high)
`train_flags`, and `logic_h2_sign` (the h2 product's sign inverted in the LMS engine) `logic_failures`.
`r7_drop_pair_wire` (a decision net's wire left out of the wire-load study) must make
`benches/wirecheck.py` print "does not double".

**Sources and loads.** Every bench drives its block through a real source impedance with a real edge and
loads it with its next stage. The sources are in `benches/driver.sp` and `benches/rxdeck.py`:

| input | source | edge and impedance |
|---|---|---|
| pads | `driver`: PRBS PWL sources of +-0.4 V open circuit a side (`benches/prbs.py`) through 50 ohm a side and 100 nF of coupling, into the channel | 20 ps linear edges (0 to 100 %); 0.8 Vppd into 50 ohm a side; no corner spread |
| bench phases ck0in..ck270in | `clkdrv`: an ideal 4 GHz PWL waveform, 50 % duty, phases in quadrature, 10 ps edges (0 to 100 %), through two slvt inverters (2/3 fins, then 3/4 fins) on a supply of their own, then 2 fF x cscale of route | 20-80 % into a clock buffer: 11 ps at tt, 14 to 16 ps at the slow corners, 8 to 9 ps at ff_cold; output resistance 1.5 to 3 kohm |
| StrongARM, mux-latch and demux clocks | the clock buffer at its phase's loads, fed by `clkdrv` | 7 to 11 ps (20-80 %) |
| CTLE and summer bias | the bias block as built | 20 uA nominal into each iref diode |
| summer inputs (summer benches) | the CTLE's output resistance | 295 ohm x rscale a side |
| summer decisions | two real mux-latches with their lane loads | the mux-latch's own edge |
| StrongARM inputs | the summer's output | 1.2 kohm x rscale and 2 fF a side |
| StrongARM thresholds (ring and trip benches) | the DACs' DC level at the code | 8.4 kohm x rscale and 40 fF x cscale |
| mux dp, dn; demux e | `srdrv`: an inverter and an output stage of the SR latch's strength (6-fin lvt nmos, 3-fin lvt pmos) | rise 6 to 10 ps, fall 3 to 4 ps into a mux input |
| demux d0..d3 (flop and demux benches) | `muxdrv`: an inverter and slvt stacks of 18 pmos and 13 nmos fins, with a decision net's 1 fF x cscale of wire and 3 fF of gates | 10 to 19 ps |
| mux sel | a second mux-latch | its own edge |
| DAC and mux code pins | the register, through 1 kohm | static |
| codes at the rx level | a 0 V source to the lane's vdd for a 1, to ground for a 0 | static; the DACs' code current counts in the lane's energy |

A clock net that a bench does not build in full carries the rest of its phase's loads as the charge they
draw on an edge: 3.3 fF for two StrongARM clock pins, 3.9 fF for a mux-latch, 0.4 fF for two flop pins at
tt. The phases are in quadrature at their ideal waveforms, because the phase generator is not part of
this design. `doc/interfaces.md` ("Bench sources and loads") gives the same table with the blocks' ports.

## Where things are

| folder | what it holds |
|---|---|
| `spice/` | the blocks, one subcircuit a file; `spice/behav/` their behavioural twins |
| `benches/` | ngspice decks and the bench scripts (`unaroll.py` serves blocks, lane, cal and mux; `capture_check.py`, `ring_check.py`), the fit-file writer `fits.py`, the datasheet generator |
| `meas/` | C++ measurement of eye, errors, latency, slack and energy, with its ctest tests |
| `model/` | the C++ model around the Verilated logic, with its ctest tests |
| `rtl/` | the logic in SystemVerilog; the registers in `rtl/regs.rdl` |
| `tb/` | the logic's reset test, unit tests and bench (`tb/logic/`) |
| `signoff/` | the sign-off configuration `unaroll.toml`, the locked limits, and `pending` |
| `tests/cases/` | the test inputs we write: planted faults, the logic bench's fit files, the datasheet generator's sample run |
| `doc/` | `architecture.md` the design; `datasheet.md` (generated); `interfaces.md` ports, levels and bench sources; `training.md` the logic; `model.md` the model; `registers.md` the register map (generated); `design_review.rst` the review table; `design-notes.md` each design failure, its cause and fix; `notes/` each block's full notes; `attempts/` attempts at missed limits; `plots/` |
