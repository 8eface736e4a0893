# Unaroll architecture

Unaroll is a 16 Gb/s NRZ receiver slice for links between accelerators across a board. It takes the
signal at the pad, after a board stripline with two vias that loses 16 dB at 8 GHz, and delivers a
16-bit word at 1 GHz. It is designed on the ASAP7 predictive FinFET kit at 0.7 V (0.665 to 0.735 V) from
0 to 105 C, pre-layout. Everything from the pad to an 8-bit byte at 2 GHz is hand-written transistor
SPICE. The widening to 16 bits and all the logic at 1 GHz are SystemVerilog.

The receiver samples at quarter rate, on four 4 GHz phases, behind a CTLE. A StrongARM slicer and a
current summer cannot close a first DFE tap within one 62.5 ps UI at quarter rate, so the first tap is
unrolled. Each slice has a pair of StrongARMs, one at +h1 and one at -h1, and a mux chooses between them
with the decision of the previous slice. Taps 2 and 3 are current-summed ahead of the pair. An error
StrongARM on phase 0 lets the logic adapt h1, h2, h3 and the data level by sign-sign LMS after it has
trimmed every slicer's offset.

This page tells the design as built, for a colleague joining the project. Each block's full notes are in
`doc/notes/`, the contract between blocks in `doc/interfaces.md`, the logic in `doc/training.md`, the
model in `doc/model.md`, and the faults found and mended in `doc/design-notes.md` and
`doc/design_review.rst`. A figure here names the note or run it comes from. The signed-off figures are
in `doc/datasheet.md`, generated from the sign-off run.

## Block diagram

```
 bench                           | receiver (spice/rx.sp)
                                 |
 driver --100n-- channel ------ pad -- term -- ctle ==+== slice0 (ck0)   --d0--+
 PRBS, 0.8 Vppd, RLGC, 2 vias,   |   50R,     c2..c0  +== slice1 (ck90)  --d1--+
 50R a side,     16 dB at 8 GHz, |   vcm      cal     +== slice2 (ck180) --d2--+-- demux 4:8 --> logic (rtl/, 1 GHz):
 16 ps edges     150 fF each end |                    +== slice3 (ck270) --d3--+   q7..q0        8:16, trim search,
                                 |  summer 0's output --- errslice (ck0) --e---+   eq1 eq0       SS-LMS, PRBS7/31,
 4 GHz phases -- clkdrv x4 ------+-- clkbuf x4 --> ck0..ck270: slices, errslice, demux   clkb, clkw    registers (APB4)
                                 |
                                 |  bias --20 uA--> ctle, summers 0..3
                                 |  h1 code buffers, one set --16 rails--> the eight h1 networks
                                 |  codes from the logic's registers --> cd_* nets, static CMOS

 slice k:  summer(x - t2 D[n-2] - t3 D[n-3]) --> P StrongARM at +h1 (h1 network + trimdac) --+
                                             --> N StrongARM at -h1 (h1 network + trimdac) --+--> mux-latch --> d[n]
           sel of the mux-latch = d[n-1] from slice k-1, or forced (frc, fsel) in calibration
```

The left of the figure is the bench, not part of the IP. The driver and the channel carry no corner
spread, and the clock drivers stand for the last stage of a clock distribution. The bias block makes the only reference current inside the receiver,
and no ideal source sits in `spice/`. The static codes (CTLE code, cal, h1, taps, error threshold, trims,
mux force) come from the logic's registers. In transistor benches they are sources at 0 or vdd on the
global nets `cd_<code>`, because ngspice 45 connects a subcircuit's ports wrongly past the 100th
(`doc/design-notes.md`, Lane and benches, item 2).

## Blocks

Each leaf block has one file in `spice/`, and `thrdac.sp`, `slice.sp`, `errslice.sp` and `rx.sp` are the
levels above. Each leaf block has a behavioural twin with the same ports in `spice/behav/`, used only
while designing. Device counts are the netlists' BSIM-CMG instances.

| block | file | devices | what it is |
|---|---|---|---|
| channel | `channel.sp` | passives, 2 T lines | the board: RLGC ladder with skin and dielectric branches, vias, 150 fF of pad and ESD each end, the delay in a lossless T line |
| term | `term.sp` | passives | 50 ohm from each pad to vcm; vcm = 5/7 vdd from a 4k/10k divider, decoupled by 1 pF |
| bias | `bias.sp` | 11 | Vt-difference reference with start-up, 20 uA into each of five outputs |
| ctle | `ctle.sp` | 28 | source-degenerated slvt pair, 3-bit switched-capacitor zero, calibration switches, common-mode servo |
| clkbuf | `clkbuf.sp` | 4 | two slvt inverters, one buffer a phase |
| summer | `summer.sp` | 53 | resistor-loaded lvt pair with two sign-magnitude tap DACs, its own reference and a common-mode servo |
| strongarm | `strongarm.sp` | 23 | StrongARM with a threshold pair (gain k = 1.5) and an SR latch that holds through reset |
| thrdac_network | `thrdac_network.sp` | 5 | one StrongARM's threshold network: resistive sign-magnitude, 8 bits on code rails, sign switches, 40 fF holds |
| thrdac_buffers | `thrdac_buffers.sp` | 28 | code buffers of the threshold DACs, one set sized for the networks on its rails (param `networks`) |
| trimdac | `trimdac.sp` | 21 | the same mechanism at a tenth of the conductance, sign and 6 bits |
| mux | `mux.sp` | 26 | speculative mux-latch with force inputs |
| demux | `demux.sp` | 214 | 4:8 demux from one latch cell, byte clock clkb and word clock clkw |
| thrdac | `thrdac.sp` | 33 | a threshold network on a code-buffer set of its own (the error slicer's DAC) |
| slice | `slice.sp` | 177 | a summer, the P and N StrongARMs with their h1 networks (on rx's h1 rails) and trimdacs, and a mux-latch |
| errslice | `errslice.sp` | 77 | the error StrongARM with an 8-bit thrdac and a trimdac |
| rx | `rx.sp` | 1,082 | term, CTLE, bias, four clock buffers, the h1 code buffers, four slices, the error slicer and the demux |

### Supplies, bias and passives

One supply, vdd, feeds the whole receiver. The bias block pushes 20 uA nominal into the `iref` pin of
the CTLE and of each summer. Both blocks use it only as the tail of a common-mode servo, so their own
currents follow their loops, not the reference. The current spreads from 14.7 to 26.9 uA over the corners,
mostly with rscale (`doc/notes/bias.md`, blocks bench on commit 14cb794). The threshold networks and
trimdac are resistor networks with a ratio to vdd and need no bias, so the levels above tie the DACs'
`iref` pins to vss.

Every on-die resistor is written `{R*rscale}` and every on-die capacitor and wire `{C*cscale}`. Every net
inside a block carries 0.15 fF of wire, times `pair_wire` inside the speculative StrongARMs and muxes.
Nets that cross between slices carry 1 fF, and the decision nets that a mux drives 1 fF times
`pair_wire`. Every transistor carries one per-fin junction geometry, because the kit gives junction
capacitance only through it (`doc/interfaces.md`, "Junction geometry"), and `benches/junction.py` checks it
in `make test`.

### Ports and levels

Levels are at tt unless a range is given. Code inputs are static CMOS levels, 0 or vdd, written MSB
first as separate ports. The figures come from the blocks' notes as named.

**term** (`doc/notes/ctle.md`)

| port | dir | level |
|---|---|---|
| `padp`, `padn` | in | the pads; 50 ohm each to vcm, 100 ohm differential |
| `vcm` | out | 5/7 vdd (0.475 to 0.525 V), 2.9 kohm Thevenin, 1 pF |
| `vdd`, `vss` | supply | 50 uA through the divider |

**ctle** (`doc/notes/ctle.md`, blocks bench on commit 14cb794, build/dev/front/so/C)

| port | dir | level |
|---|---|---|
| `inp`, `inn` | in | the pads, common mode vcm |
| `outp`, `outn` | out | to the four summers; common mode held at vcm by the servo, 0.474 to 0.522 V over the corners |
| `c2 c1 c0` | in | zero code, 7 = most peaking; DC gain the same at every code |
| `cal` | in | 1: series switches open from the pads, gates tied to vcm and to each other |
| `vcm` | in | from term; the servo's target and the calibration level |
| `iref` | in | 20 uA into a 4-fin rvt diode, about 0.4 V |
| `vdd`, `vss` | supply | 1.37 mA at tt |

Peaking at 8 GHz over DC at code 7 is 15.9 dB at tt and 12.7 dB at ss_hot_rlo, the least corner; the DC
gain is -9.0 dB at tt. The peaking ceiling 1 + gm Rs/2 is 14.3 (23 dB) at tt (Rs 1900 ohm), so that the
code that the model chooses sits two or more below the top and leaves peaking for a lossier board
(`doc/notes/ctle.md`, the blocks bench at every corner).

**bias** (`doc/notes/bias.md`)

| port | dir | level |
|---|---|---|
| `ictle` | current out | 20 uA nominal (14.7 to 24.6 uA) into the CTLE's iref diode |
| `isum0` .. `isum3` | current out | 20 uA nominal (15.7 to 26.9 uA) into each summer's iref diode, about 0.3 V |
| `vdd`, `vss` | supply | 121 uA at tt with its outputs |

**clkbuf** (`doc/notes/digital.md`, round 3)

| port | dir | level |
|---|---|---|
| `ckin` | in | the bench phase from `clkdrv` |
| `ckout` | out | rail to rail, non-inverting; 20-80 % edge 6.9 to 11.1 ps at phase 0's 12 fF |
| `vdd`, `vss` | supply | |

**summer** (`doc/notes/summer.md`, blocks bench on commit 14cb794)

| port | dir | level |
|---|---|---|
| `inp`, `inn` | in | the CTLE's outputs; window 0.45 to 0.55 V of common mode |
| `outp`, `outn` | out | to the slice's StrongARMs; common mode 5/7 vdd within 0.5 mV; gain 1.00 to 1.17, output pole 20 to 36 GHz |
| `d2 d2b`, `d3 d3b` | in | the decisions d[n-2] and d[n-3] and their complements, full swing, from the mux-latches |
| `h2s h2_4..h2_0`, `h3s h3_4..h3_0` | in | tap codes, sign and magnitude; step 1.38 to 1.41 mV |
| `iref` | in | 20 uA into a 4-fin slvt diode, about 0.3 V |
| `vdd`, `vss` | supply | 0.52 mA at tt |

The summer gives `outp - outn = A (inp - inn) - t2 D2 - t3 D3`, with D = +1 when the decision was 1 and
t = (+1 for sign 0, -1 for sign 1) x code x step. A tap step settles to 90 % in 17.7 ps at tt and 21.8 ps
at ss_hot, within the 23 ps that the tap-2 loop allows it.

**strongarm** (`doc/notes/slicer.md`, round 3, build/dev/slicer/r1-C)

| port | dir | level |
|---|---|---|
| `inp`, `inn` | in | the summer's outputs, behind 1.2 kohm x rscale a side |
| `clk` | in | its phase from the clock buffer; evaluates while high, resets while low |
| `outp`, `outn` | out | SR latch outputs, full swing, held while clk is low; outp = 1 when `inp - inn > k (thp - thn) + offset` |
| `thp`, `thn` | in | threshold nodes from a threshold network and trimdac, common mode 5/7 vdd |
| `vdd`, `vss` | supply | |
| param `wire` | | `pair_wire` for the speculative pairs, 1 for the error slicer |

Clock to SR output with 10 mV at the input is 25.2 ps at tt and 33.7 ps at ss_hot, against 40 ps. The
aperture sits 2.1 to 4.3 ps after the clock's 50 % point.

**Threshold DAC (thrdac_network, thrdac_buffers) and trimdac** (`doc/notes/slicer.md`, rounds 3 and 4)

| port | dir | level |
|---|---|---|
| `s` | in | sign (network, trimdac): thp - thn positive for s = 0 |
| `b7..b0` (thrdac_buffers, thrdac), `b5..b0` (trimdac) | in | magnitude, gates only |
| `p7..p0`, `o7..o0` | out of thrdac_buffers, in to thrdac_network | the code's rails: p_j at b_j's level, o_j its complement |
| `iref` (thrdac, trimdac) | in | not used; tied to vss by the level above |
| `thp`, `thn` | out | 5/7 vdd +- code x U/2; the network behind 9 kohm x rscale with U = 1.879e-3 vdd, trimdac behind 76 kohm x rscale with 0.893e-3 vdd |
| `vdd`, `vss` | supply | |
| param `networks` (thrdac_buffers) | | the networks on its rails: fins times networks, pull-ups over it |

The buffers scale with `networks`, so each network sees the on-resistance of a set of its own (0.1 to
0.15 % of its largest resistors). rx has one set for the eight h1 networks, bits 7 and 6 tied to vss;
the error slicer's thrdac (`thrdac.sp`) is a network on a set of its own. Both DACs of a slicer drive
the same nodes, which add their steps. At the slicer input the h1 step is 1.96 to
2.29 mV, and h1 reaches 123.9 to 144.6 mV at code 63. The error threshold reaches 482.8 to 579.9 mV at
code 255, and the trim 59.3 to 66.8 mV each way.

**mux** (`doc/notes/digital.md`, round 3)

| port | dir | level |
|---|---|---|
| `dp`, `dn` | in | the P and N StrongARMs' outp |
| `sel` | in | d of the previous slice |
| `frc`, `fsel` | in | force: frc = 1 gives d = fsel ? dp : dn |
| `clk` | in | the slice's phase; transparent while high (the 2 UI after the edge), holding while low |
| `d`, `db` | out | the decision and its complement, full swing; d drives the next mux's sel, four tap gates and the demux |
| `vdd`, `vss` | supply | |
| param `wire` | | `pair_wire` |

clk to d is 8.6 ps at ss_hot against its budget of 10. sel to d is 39.3 ps at ss_hot against a budget of
20 ps, which it misses (`signoff/pending`, three attempts in `doc/attempts/`). The tap-2 loop that the
budget serves still has room (below).

**demux** (`doc/notes/digital.md`)

| port | dir | level |
|---|---|---|
| `d0 d1 d2 d3`, `e` | in | the slices' decisions and the error bit |
| `ck0 ck90 ck180 ck270` | in | the buffered phases |
| `q7..q0` | out | the byte; q0 is its first bit, sampled by slice 0 on ck0 |
| `eq1 eq0` | out | the error bits of q4 and q0 |
| `clkb` | out | byte clock, 2 GHz (ck90 / 2); q and eq change just after its rising edge |
| `clkw` | out | word clock, 1 GHz (clkb / 2), toggling on clkb's falling edge |
| `vdd`, `vss` | supply | 0.078 mA at tt |

**rx** (`spice/rx.sp`): `padp padn`, `ck0in ck90in ck180in ck270in`, `q7..q0 eq1 eq0 clkb clkw`,
`vdd vss`, and the codes on the global nets `cd_c2..cd_c0`, `cd_cal`, `cd_h1_5..cd_h1_0`, `cd_h2s`,
`cd_h2_4..cd_h2_0`, `cd_h3s`, `cd_h3_4..cd_h3_0`, `cd_frc`, `cd_fsel`, `cd_ts`, `cd_t7..cd_t0` (error
threshold), `cd_trs`, `cd_tr5..cd_tr0` (its trim) and `cd_s<k><p|n>s`, `cd_s<k><p|n>5..0` (the eight
speculative slicers' trims).

### Thresholds and speculation

A StrongARM decides against `k (thp - thn)` with k = 1.5, the fin ratio of its threshold pair to its
main pair. The threshold DACs hold thp and thn at the summer's common mode, 5/7 vdd, because k moves with
the common-mode difference between the two pairs. In slice k the P StrongARM's threshold network takes
sign 0 and the N StrongARM's sign 1, both on the rails of rx's one set of h1 code buffers, so the pair
sits at +h1 and -h1 of the same 6-bit h1 code. The error slicer's thrdac, the same network on a buffer set
of its own, takes the signed 8-bit error threshold T in the same unit, so one code is one voltage in
both.
Every slicer has its own trimdac.

The mux-latch of slice k gives `d[n] = d[n-1] ? P : N`, with d[n-1] from slice k-1. It is transparent
for the 2 UI after its own phase edge and holds otherwise, which breaks the ring that the four muxes would
otherwise form through their sel inputs (design review R1). In calibration `frc` shows every slice's P
or N decision alone.

## Clocking and the hand-over to the logic

The bench supplies four 4 GHz phases in quadrature. Each passes through the last stage of a clock
distribution (`clkdrv` in `benches/driver.sp`), which is outside the IP and its energy, and then through
the receiver's own clock buffer. Slice k samples on the rising edge of phase k x 90, so ck90 rises one UI
(62.5 ps) after ck0. The error slicer samples on ck0 with slice 0.

The tap-2 loop is the critical one: a decision must leave its StrongARM, pass its mux-latch and settle in
the summer two slices on within 2 UI (125 ps). At tt the lane measured 65.9 ps, 46.1 ps from the clock
through the StrongARM and the mux-latch to d plus the summer's step (`doc/design-notes.md`, Lane and benches, item 18, a 120-bit design run on
the round-3 blocks). Tap 3 has 3 UI.

The demux captures each d_k 2 UI after its sample and holds the first nibble, so that the byte register
loads b0..b7 on clkb's rising edge 2 UI after b7 is sampled. q0..q3 and eq0 come from output latches that
are open while clkb is high, so the whole byte changes just after clkb's rising edge. clkw toggles on
clkb's falling edge, in the middle of the byte's 500 ps stable window.

**Latency edge plan.** Times from the ck0 edge that samples b0 (UI = 62.5 ps), as
`doc/notes/digital.md` lays them out:

| event | time |
|---|---|
| b0 sampled by slice 0 | 0 |
| d0 captured on ck180, 2 UI later (C0) | 2 UI |
| first nibble and e(b0) held on clkb's falling edge | 5 UI + clkb's delay |
| b7 sampled by slice 3 | 7 UI |
| byte register loads q4..q7 and eq1, output latches pass q0..q3 and eq0 | 9 UI + clkb's delay |

Latency is counted from a bit's centre at the pad to the 50 % crossing of the demux output that carries
it, for the worst bit of the byte (its first). The row allows 12 UI. The 120-bit tt design run above
measured 9.43 UI.

**Hand-over.** The logic runs on clkw as its clock `clk`. It takes the earlier byte of a word on the
falling edge of `clk` and the later byte on the rising edge, both mid-window, and loads the 16-bit word
on the rising edge. The lane measures the stable window around clkb's falling edge (`handover_slack_ps`,
row `handover`, at least 100 ps each side): 225.7 ps in the same 120-bit design run. From the demux edge
that delivers a word's first byte to the word at the logic's output is 0.75 word clocks, 12 UI
(`register_cycles`, `doc/training.md`), the term that the pad-to-word goal adds to the lane's latency.

## Training

The logic (`rtl/`, `doc/training.md`) calibrates, adapts and then keeps adapting, all on the 1 GHz word
clock, and it drives every code of the lane from its registers. After reset it trains without a register
write. A write of `control.start` restarts it, and `control.manual` hands every code to the manual
registers.

| state | cal | mux | what runs | leaves for |
|---|---|---|---|---|
| CAL_P | 1 | forced to P | trim search of the four P slicers and the error slicer | CAL_N when they settle; FAILED at the calibration time-out (4,096 word clocks) |
| CAL_N | 1 | forced to N | trim search of the four N slicers (and the error slicer if not settled) | ADAPT with no `cal_fail`; otherwise FAILED |
| ADAPT | 0 | speculating | sign-sign LMS of T+, T-, h2, h3; h1 = (T+ - T-)/2 | TRAINED when every loop is steady for 8 windows; FAILED at a rail or the time-out (40,000) |
| TRAINED | 0 | speculating | the same loops, one step at most every 16 windows; `los` when the signal is gone | stays |
| FAILED | 0 | speculating | nothing; codes held | stays |

**Calibration.** With `cal` on the CTLE's inputs are off the pads and tied to vcm, so each slicer sees
only its offset and threshold. The muxes are forced, first to the P slicers and then to the N slicers, so
each StrongARM is seen alone on its d. Each trim code steps by the majority of 16 decisions until it turns
back or ties twice. A code at its rail with the majority still asking to go further raises that slicer's
`cal_fail`, and a failed calibration always ends in FAILED.

**Adaptation.** The error slicer alternates between T+ and T- in blocks of 64 word clocks. On the
phase-0 samples with d[n] = 1 and d[n-1] = 1 (for T+) or d[n] = 1 and d[n-1] = 0 (for T-), sign(e)
accumulates for the level and sign(e) D[n-2] and sign(e) D[n-3] for the taps. The first 8 words after
each switch are blanked, because samples sliced at the old threshold are still in the demux and word
pipeline. A code steps when its accumulator leaves a dead zone, and only in windows with at least 16
qualifying samples for both levels. h1 is (T+ - T-)/2 and the data level (T+ + T-)/2, in the shared
threshold unit. TRAINED also needs a data level of at least 20 codes, so an idle or 1010 far end ends in
`adapt_fail`.

**TRAINED and loss of signal.** The loops keep running, at one step at most every 16 windows, so a lane
trained cold follows its gain as it warms. A window that fails the sample count or the least data level
holds every code and raises `los`. This matters because a far end that goes idle after training makes the
unrolled pairs emit 1010 by themselves, and T- alone would then walk h1 to its rail. The next window that
passes clears `los`.

The PRBS7 and PRBS31 checkers run on the word stream all the time, lock only from a history holding a 1,
and count one error a wrong bit.

## The model and the benches' hand-over

The model (`model/`, `doc/model.md`) runs the lane bit by bit around the Verilated logic. Each corner's
transistor figures reach it in one fit file, written by `benches/fits.py`:

| entry | measured by |
|---|---|
| the pad pulse at each CTLE code | the blocks bench: driver and channel as a source, the whole rx as its load |
| the CTLE and summer chain at each code and slice, as poles and zeros | the same rx AC run, fitted with shared poles |
| the chain's compression | a DC sweep through the chain (`meas_model`) |
| the StrongARMs' kickback at their aperture | the summer outputs with the clocks stopped and running (`meas_model`) |
| the P and N slicers' h1 tables, the error threshold table, the trim steps | the DAC benches through the StrongARM's trip curve (`meas_slicer`) |
| the tap tables | the summer's DAC bench at every signed code (`meas_summer`) |

The blocks bench measures all of these itself at its corner, writes the fit file, and runs the model:
the Verilated logic trains the lane at each of the eight CTLE codes, and the widest trained eye chooses
the code. It prints `train_cycles`, `train_flags`, `eye_width_ui` and `ctle_code`, the number of codes
that train (`codes_trained`) and the flags of a training from reset at the control register's reset code
(`reset_train_flags`). In the CI run of commit 3414c52 it chose codes 3, 3, 6, 3 and 3 (tt, ss_hot,
ss_hot_rlo, ss_cold, ff_cold) and trained at all eight codes and from reset at every corner. At the
chosen code the longest of 21 noise and jitter seeds took 6,128 to 7,421 word clocks over the corners,
with no flag, and the horizontal eye was 0.740 to 0.758 UI (README, Results). The logic bench
(`tb/logic/`) closes the logic's loops around the same lane model on the fit files in `tests/cases/`.

The lane bench measures its own pulses at every code, since benches share no results, and runs the whole
transistor lane on 560 bits of PRBS7. The logic trains on the model of the lane's own fit file at every
code, as in the blocks bench, and the lane runs at the code the model chooses there, with the codes and
instant that the logic and the model found. For the comparison of the row `model_agreement` the model
replays the lane's bits at the lane's codes and instant, with no noise, jitter or offset (`unaroll_model
replay`).

## The eye

The inner eye (`eye_inner_mv`) is read the same way on the transistors (`meas/src/eye.cpp`) and in the
model. For each slice, take the summer output at the StrongARM's effective sampling instant, its clock's
interpolated rising edge plus the aperture measured at that corner. Subtract the selected threshold,
+h1 of the P slicer after a 1 and -h1 of the N slicer after a 0, in millivolts from that slicer's own table
at the run's code. Take each bit at its worst over +-2 ps around the instant. The eye is the least gap
between the 1s and the 0s, and the figure is the worst slice.

The horizontal eye (`eye_width_ui`) is the model's. Each bit's margin at the slicer its previous bit
selects is taken at every sampling offset, Gaussian noise (1 mV rms) and jitter (0.5 ps rms) turn the
margins into an error rate, and the figure is the width where the worst slice stays at or below 1e-12. It
is an estimate: a lane of a few hundred bits proves no low error rate.

## Energy

The row holds the energy at 16 Gb/s at tt, with the clock buffers and without the clock generation, as
vdd's average current times vdd over whole bits of the lane. The bench's clock drivers have a supply of
their own. At tt the blocks draw:

| block | power at tt | from |
|---|---|---|
| term divider | 0.035 mW | `doc/notes/ctle.md` |
| bias | 0.085 mW | `doc/notes/bias.md` |
| CTLE | 0.96 mW | `doc/notes/ctle.md`, commit 14cb794 |
| four summers | 1.45 mW | `doc/notes/summer.md`, commit 14cb794 |
| nine StrongARMs | 0.24 mW | `doc/notes/slicer.md`, round 3 |
| nine pairs of DACs (trim at -63) | 0.28 mW | `doc/notes/slicer.md`, round 3 |
| four mux-latches | 0.08 mW | `doc/notes/digital.md`, round 2 |
| four clock buffers | 0.12 mW | `doc/notes/digital.md`, round 3 |
| demux | 0.055 mW | `doc/notes/digital.md`, round 3 |
| sum | 3.3 mW, 0.21 pJ/bit | |

The lane measured 0.179 pJ/bit (2.9 mW) in the 120-bit tt design run of `doc/design-notes.md` (Lane and
benches, item 18), against the row's 0.8 pJ/bit and the stretch row's 0.5. The DAC figure is taken with
the trim at its end code, a worst case.

## Compute

The sign-off runs eight benches and six planted faults. A fault that names a row reruns that row at
every corner, so those faults aim at short benches: `r6_stuck_threshold_bit` and
`model_termination_5_ohm` at the blocks bench and `logic_h2_sign` at the logic bench. The other three run
their own commands at one corner or none: the mux-latch's hold test at tt (`benches/mux_hold.py`, about
3 CPU-s), the demux's capture-edge check and the wire-load check on the netlists (no simulation). The
wall time of each bench is from the run folders of the whole `.ci/run` on a clean clone of commit
ae10627 (the benches side by side on 8 cores, so each ran slower than alone); the CPU alone is from
`/usr/bin/time -v` of the bench's own command, with other runs on the machine:

| bench | runs in a sign-off | wall a run in that CI run | CPU alone | from |
|---|---|---|---|---|
| blocks | 5 corners, and again for faults `r6_stuck_threshold_bit` and `model_termination_5_ohm` | 2.2 to 2.3 min | 133 to 165 s | `doc/design-notes.md`, Lane and benches, item 33 |
| lane | 5 corners, 1 at pair_wire = 2 (ss_hot) and 1 at cscale = 1.1 (ff_cold, row `held_nets_crossed`) | 9.5 to 10.8 min | 675 to 760 s | branch integ's lanes, build/i3 and build/i4 (`doc/design-notes.md`, Lane and benches, item 33) |
| mismatch | 3 corners (tt, ss_hot_rlo, ff_cold) | 5.3 to 5.4 min | 422 to 440 s | `doc/notes/mismatch.md` |
| capture | 5 corners at pair_wire 1 and 2 | 0.7 to 1.0 min | 85 s at ss_hot | `doc/design-notes.md`, Lane and benches, item 28 |
| ring | 5 corners | 0.7 to 1.0 min | 81 s at ss_hot | `doc/design-notes.md`, Lane and benches, item 28 |
| cal | 5 corners | 0.6 to 0.7 min | 45 to 53 s | `doc/design-notes.md`, Lane and benches, item 27 |
| mux | 3 slow corners | 0.5 min | 0.9 min at ss_hot | `README.md` bench table |
| logic | once, and once for fault `logic_h2_sign` | 0.9 min with its build | about 72 s: the run 1.5, the build about 70 | `doc/training.md`, Results (commit a1b0f07) |

That whole run (`env -i PATH=$PATH HOME=/tmp/emptyhome_ci4 PDK_ROOT=/opt/pdk /usr/bin/time -v bash
.ci/run`) took 124 CPU-minutes by the script's own count (7,382 s of user and 107 s of system time) and
23.5 minutes of wall on 8 cores: the spec check 15 minutes with the benches side by side, the faults
7 minutes. This is within the 200 CPU-minutes that keep CI within 120 minutes on two cores and the 40
minutes of wall on 8 (design review R11 and C5). The CI run before it, of commit d5010be, took 172
CPU-minutes and 38 minutes without the mismatch bench and with the faults r1 and r2 rerunning the ring
and capture rows at every corner (377 and 806 s of wall). The six lanes are still most of it, and in
each the transient is most of the CPU, almost all of it in loading the matrix for its 1,082 devices;
each lane took 10 to 11 minutes of wall in this run against 16 to 18 in the one before, which we have
not taken apart (the CTLE's resize moved its code from 7 to 3 at most corners, and fewer benches ran
beside the lanes). The next run, of commit e2ab88e (the mismatch bench at the lanes' h1 codes), took
133 CPU-minutes and 27 minutes of wall. The run of commit 3414c52, with the lane at ff_cold and cscale
1.1 added (row `held_nets_crossed`, doc/crossed-corners.md) and the lanes about 17 % longer in their
transients (the channel's line at ngspice's default breakpoint control), took 67 CPU-minutes by the
script's count and 17 minutes of wall on 8 cores. The logic's flow is not built yet and will add to it.

## Layout of the project

`spice/` blocks and their twins, `benches/` ngspice decks and the bench scripts, `meas/` the C++ eye,
error, latency, slack and energy measurement, `model/` the C++ model, `rtl/` the logic and
`rtl/regs.rdl`, `tb/` the logic's tests and bench, `signoff/` the sign-off configuration, the locked
limits and the pending list, `doc/` the documents and plots, and `tests/cases/` the test inputs that the
project writes.
