# Slicer notes: StrongARM, threshold DAC, trim DAC

Blocks: `spice/strongarm.sp`, `spice/thrdac_network.sp`, `spice/thrdac_buffers.sp`, `spice/trimdac.sp`,
and the level `spice/thrdac.sp` (one network on a buffer set of its own); twins in `spice/behav/`;
benches `benches/slicer_dac.sp`, `errslice_dac.sp`, `slicer_trip.sp`, `slicer_clkq.sp`,
`slicer_aperture.sp`, the script `benches/meas_slicer.py` (`measure`, `h1_table`, `aperture`, `clk_q`)
and `benches/plot_slicer.py` (`doc/plots/slicer_h1.png`). Ports are in `doc/interfaces.md`; the reason
for each size stands beside the device in the netlists.

## Design

### StrongARM (23 devices)

outp = 1 when (inp - inn) > thr, with thr = k (thp - thn) + offset and k = 1.52 at tt (the fin ratio
12/8 = 1.5). A rising clk evaluates for 125 ps, a low clk resets for 125 ps, and the SR latch holds the
decision meanwhile.

The tail (clk) feeds node cs, which feeds the main pair (inp, inn) and the threshold pair (thn, thp) in
parallel. Their drains xa and xb feed the cross-coupled NMOS, whose drains ra and rb meet the
cross-coupled PMOS. Precharge PMOS hold ra, rb, xa and xb at vdd while clk is low, so every decision
starts from the same state; when inp wins, xa and then ra fall. ra and rb drive two equal inverters (ia,
ib): ia high sets outp = 1 through a cross-coupled inverter pair (an nmos pulls outn down), ib high
resets it. Through the reset both inverters sit at one state whatever the latch holds, so a decision
carries no memory of the last one (under 0.1 mV in round 1). The inverters are 3/5 fins in the
speculative slicers and 3/2 in the error slicer (instance parameters `wbn`, `wbp`), whose inverters must
stay low while ra and rb stand together at the StrongARM's balance (round 5).

The threshold pair (Ntha on side a with gate thn, Nthb on side b with gate thp) shares the main pair's
drains and tail, so side a carries I(inp) + I(thn) and side b I(inn) + I(thp). The decision flips where
I(inp) - I(inn) = I(thp) - I(thn): thr = 1.5 (thp - thn) while both pairs sit at one common mode. The
common modes must match. Each decision starts with cs still high (it charges to about 0.38 V through the
pairs during the reset), with the pairs in subthreshold, where their current ratio goes exponentially
with the gate difference: a 25 mV lower thp/thn common mode gave k = 1.27 instead of 1.52. The DACs
therefore hold thp/thn at the summer's 5/7 vdd by a resistor ratio. Both pairs are nmos_slvt (Id nearly
linear in Vgs above 0.33 V once cs is down). The ratio is 1.5 because thp - thn can swing at most
2 x (vdd - 5/7 vdd) = 0.38 V at 0.665 V while the error threshold's top code must reach 300 mV with h1's
LSB at 1.6 mV or more; a larger ratio would cost offset (the threshold pair's mismatch counts k times)
and more of the pairs' common-mode current, which slows the decision.

Sizes are for the slow corners (ss, 0.665 V, 0 and 105 C): clk 50 % to SR output 50 % at most 40 ps
for a 10 mV input, with the slice's loads (the mux-latch's 5/5-fin input inverter on outp and the
slice's wires). Every net inside carries 0.15 fF*cscale*wire: wire = pair_wire for the speculative
pairs, 1 for the error slicer. The input, threshold and clock wires are in the levels above.

### Threshold DAC: thrdac_network (5 devices) and thrdac_buffers (28)

The DAC is two blocks, split at its code rails (round 4, below): the network, the part that each
StrongARM needs its own of, and the code buffers, which one set can serve for many networks. thrdac.sp
joins one network to a buffer set of its own (33 devices), the error slicer's DAC; rx.sp drives the
eight h1 networks from one set. What follows holds for either.

thp - thn = +-(code x U), positive for s = 0, code = b7..b0, U = 1.879e-3 vdd on the nodes it shares
with trimdac (1.25 to 1.38 mV over the corners): a ratio of resistors times vdd, so U follows neither
rscale nor process nor temperature. h1's LSB at the slicer input is k U, 2.0 to 2.3 mV.

Two resistor networks of 9 kohm x rscale Thevenin resistance each. Node a takes, for every bit j, a
resistor R/2^j (R = 8.545 Mohm) from the bit's buffered true level p_j; node b takes the same resistors
from its complement o_j; fixed resistors put both at 5/7 vdd at code 0. Each bit raises a exactly as
far as it lowers b: a - b = 2 vdd (g/G) code = 2.1065e-3 vdd x code open-circuit, and a + b stays fixed
(k moves 0.66 %/mV with a common-mode difference). The network is linear and monotonic by construction,
and the transistors only connect resistors to vdd or vss, so their threshold mismatch reaches the
levels only through on-resistances of 0.1 to 0.6 % of the resistors. Four lvt PMOS switches (24 fins)
send a to thp and b to thn for s = 0, the other way for s = 1; they add 0.45 kohm (0.65 kohm at ss
105 C). 40 fF on each of thp and thn hold them against the kickback and set their kT/C noise (0.7 mV
rms at the slicer input). Network and switches are thrdac_network; thrdac.sp keeps an iref port, not
used, which a 10 kohm resistor keeps defined.

Code buffers (thrdac_buffers). Each code input drives only gates: stage 1 (o_j = !b_j) drives node b's
resistor and stage 2 (p_j = b_j) node a's, of every network on the rails; with `networks` networks every
fin count is that many times and every pull-up that many times smaller, so each network sees what a set
of its own would give it. b7..b3 have CMOS stages in both places, b2..b0 an nmos with a pull-up of
R_j/10 as stage 2 (b0 as stage 1 too), which saves a device a bit at 0.8 to 3.3 uA while its nmos is on
and makes each of these steps about 1.3 % short of its weight; the larger bits would draw 6 to 105 uA,
so they keep CMOS. The CMOS stages have 4 times the round-2 fins (b7: 64/96), because node a now sits
behind a transistor too: a's bits are all low at code 0 and b's all high, so their on-resistances, which
do not follow rscale, shift a and b apart as 5/7 and 2/7 of their error, and with the round-2 sizes the
code-0 threshold moved from 0.18 mV at tt to 0.94 mV at ss_hot_rlo (at the nodes; `dac1-*` below).

### trimdac (21 devices)

The same mechanism at a tenth of the conductance: 76 kohm x rscale networks (R = 18.38 Mohm), bits b5..b2
complementary as in thrdac, b1 and b0 on node b alone at twice the conductance (their common mode ripples
by +-0.5 mV at the nodes; the fixed resistors centre it on 5/7 vdd), the same sign switches (6 fins). On
thp/thn it sits in parallel with thrdac: it moves them by 10.8 % of its open-circuit step (Ut = 0.893e-3
vdd a code) and takes 10.8 % of thrdac's. Its code buffers follow thrdac's rule: b5 and b4 CMOS in both
stages, b3 and b2 an nmos with an R_j/10 pull-up as stage 2, b1 and b0 one such stage each.

Why voltage mode, PMOS switches and these limits: see round 2 below (current steering needs three
devices a bit before reference and sign; an nmos switch is off at the top error codes; node a reaches
0.983 vdd at code 255 and the trim needs 9.5 % of the nodes' conductance).

## Round 4: one code driver for the eight h1 networks

The lane's transient is almost all BSIM-CMG matrix loading, which a static device costs at every Newton
iteration as a switching one does (`doc/design-notes.md`, Lane and benches, item 6). Each of the eight
h1 thrdacs (two a slice) carried its own code buffers, 28 of its 33 devices, all static in service,
though all eight take the same six code bits (bits 7 and 6 tied to vss) and differ only in their sign
pin. So the DAC is split at its rails:

| block | devices | what | where |
|---|---|---|---|
| `thrdac_network` | 5 | node a's and node b's resistors, the sign inverter and the four PMOS switches, the 40 fF holds: the part each StrongARM needs its own of | two a slice (slice.sp); one in thrdac.sp |
| `thrdac_buffers` | 28 | the two stages a bit; param `networks`: fins times it, pull-ups over it, so each network sees the on-resistance of a set of its own (0.1 to 0.15 % of the b7..b4 resistors, as before) | one in rx.sp (networks = 8, bits 7 and 6 tied to vss); one in thrdac.sp |
| `thrdac` (level) | 33 | one network on a set of its own, same ports as before: the error slicer's DAC, with its own code T | errslice.sp (unchanged) |

rx.sp holds the one h1 set; its 16 rails cross the four slices (1 fF*cscale each, as every net between
slices), and slice.sp takes them in place of `h1_5..h1_0` (49 -> 59 ports). No netlist text is written
twice: thrdac.sp is the two blocks and the wires on its rails. Devices (BSIM-CMG instances of the
flattened netlists): rx 1,278 -> 1,082 (-196, 15 %), a slice 233 -> 177.

### What the shared rails cost

Scratch runs on commit 6bdea7b (callers in `build/dev/h1/scr`, not committed): `railcur.py C` (the h1
path of `benches/slicer_dac.sp` with a 0 V sense source in each rail), `irdrop.py C 100 top|low` (the
same with 100 ohm in the four tied-off rails or in the twelve others, all eight networks lumped at the
route's far end), `kickvic.py tt 21` (the kick deck of slice 1 at h1 code 21 with a third network on its
rails, the buffers sized for three, as a victim).

| | tt | ss_hot_rlo | ff_cold |
|---|---|---|---|
| DC current of p7 / o7 (tied-off bit 7), codes 0 to 63 | 60 to 65 / 24 to 29 uA | 71 to 77 / 28 to 34 uA | not run |
| largest current of a live rail | 15 uA | 18 uA | not run |
| thp - thn moved by 100 ohm in the four tied-off rails, code 0 / 63 | +1.25 / +1.40 mV | +1.47 / +1.65 mV | +1.10 / +1.23 mV |
| the same in the twelve live rails, code 0 | +0.08 mV | +0.10 mV | +0.07 mV |

A route resistance shared by the eight networks moves every h1 threshold alike, P up and N down: an h1
offset, which the trim (set at h1 code 0) takes out with the slicers' own offsets. Almost all of it is
the two tied-off bits, whose rails sink up to 77 and 39 uA from the nodes a and source up to 34 and
17 uA into the nodes b at ss_hot_rlo. Route budget (stated in spice/thrdac_buffers.sp; there is no
layout): 10 ohm on the four tied-off rails, 100 ohm on the others, so at most 0.25 mV at the nodes and
0.4 mV at the slicer input, with the networks lumped at the far end (spread along the route, about
half). For scale: the rails'
1 fF of wire is about 5 um of M4, 100 ohm at its 24 nm width (the kit's RC table in the ORFS asap7
platform: 20.3 ohm/um, 0.19 fF/um), so the tied-off rails take ten times that width.

Kickback: one slice's pair firing kicks its P network's thp by 8.8 mV and thp - thn by 1.2 mV peak to
peak; the victim network's thp - thn moved by 0.3 uV peak to peak, the rails by 2 to 9 uV where a CMOS
stage drives them and by 0.09 and 0.3 mV on p0 and p2 (high on their pull-ups), at tt. The kick reaches
a rail through 66.68 kohm or more, and the rail's own impedance is the buffers' 10 to 300 ohm or a
pull-up of R/10 over the networks.

### The benches

- `slicer_dac.sp` solves the h1 path as rx has it: the buffers (networks = 8, every code pin behind
  1 kohm) with their rails' wire, the eight networks, slice 0's P and N networks with their trimdacs,
  the other six each with its trimdac's DC form at trim 0 (5/7 vdd behind 76 kohm x rscale + 1.8 kohm;
  with none at all the P slicer's code 63 moved by 3 uV). P and N come from one operating point a code
  (64 points, not 129). `dac_idd_ua` is now one slicer's share: its network and trimdac, and an eighth
  of the buffers.
- The error DAC's levels (codes 64, 128, 192, 255) come from `errslice_dac.sp`, the error slicer as rx
  has it, in place of a lone thrdac in slicer_dac.sp; `meas_slicer.run_dac` runs both decks, and
  `err_table` uses the same run.
- The kick deck (`meas_model.kick_deck`) puts its slice's two networks on a buffer set sized for two
  (networks = 2), which gives them the rails' levels of rx's set with eight.
- The twins split as the DAC did (Behavioural twins, below); wirecheck reads the new files.

DC decks alone at tt (ngspice on the decks of the blocks runs below): slicer_dac 13.3 -> 15.5 CPU-s,
errslice_dac 1.5 -> 2.2 CPU-s.

### Results

Before: commit 654065f; after: commit 6bdea7b. Blocks: `/usr/bin/time -v python3 benches/unaroll.py
blocks --corner C --dir build/dev/{base,new}-blocks-C`; lane: `/usr/bin/time -v python3
benches/unaroll.py lane --corner tt --dir build/dev/{base,new}-lane-tt` (before: from a clean copy of
654065f in build/base). CPU is user plus system, on cores shared with other runs.

| figure | tt before / after | ss_hot_rlo before / after |
|---|---|---|
| h1_zero_mv | 0.155 / 0.153 | 0.504 / 0.506 |
| h1_max_mv | 134.033 / 134.033 | 123.901 / 123.901 |
| h1_step_max_mv | 2.398 / 2.398 | 2.239 / 2.239 |
| h1_step_min_mv | 2.029 / 2.030 | 1.883 / 1.883 |
| err_thr_max_mv | 531.131 / 531.131 | 482.799 / 482.799 |
| trim_range_mv | 62.807 / 62.792 | 59.406 / 59.380 |
| dac_uw | 30.89 / 31.22 | 35.28 / 35.65 |
| train_cycles | 4208 / 4208 | 3709 / 3709 |
| eye_width_ui | 0.7592 / 0.7592 | 0.7545 / 0.7545 |
| blocks bench CPU | 242.7 / 240.0 s | 246.1 / 249.5 s |

The lane at tt, before / after; two pairs of runs, one after the other (build/dev/{base,new}-lane-tt)
and side by side (build/dev/{base,new}-lane2-tt), since the cores are shared and the base lane's CPU
moved by 9 % between its two runs:

| figure | before | after |
|---|---|---|
| eye_inner_mv | 313.724 | 313.724 |
| bit_errors (508 checked) | 0 | 0 |
| model_err_pct | 5.12139 | 5.12148 |
| energy_pj | 0.20022 | 0.20022 |
| lane bench CPU, first pair / side by side | 1,148 / 1,251 s | 1,097 / 1,106 s |
| its transient (ngspice's analysis time) | 873.7 / 931.5 s | 812.9 / 811.7 s |
| of which matrix load | 766.9 / 817.2 s | 707.3 / 704.1 s |
| transient iterations, time points | 54,501, 13,981 | 54,398, 13,978 |

The transient is 7 to 13 % shorter and the bench 4 to 12 %; the lane's codes (CTLE 7, h1 8, h2 -4, h3
-1, T 96) and every figure but model_err_pct's last digits are the same. The 196 devices saved 5.6 to
10.6 us of matrix load a device and iteration (first pair, side by side), against 11 to 12 us for the
deck's average device: on this machine's shared cores the two pairs do not tell whether a static
device costs half as much as a switching one or as much.

The h1 plot (`doc/plots/slicer_h1.png`) is redrawn on the h1 path as built: `python3
benches/plot_slicer.py --dir build/dev/h1/plot --out doc/plots` on commit 6bdea7b, the five corners'
`meas_slicer.py --table` runs two at a time. h1_zero_mv 0.153 / 0.287 / 0.506 / 0.191 / 0.159 at tt /
ss_hot / ss_hot_rlo / ss_cold / ff_cold, h1_max_mv 123.9 to 144.6, steps 1.88 to 2.59 mV: round 3's
figures within 0.01 mV.

Other checks on commit 6bdea7b: the planted fault `r6_stuck_threshold_bit` still applies unchanged
(errslice.sp and thrdac's ports did not change) and still fails its row: blocks bench at tt on a
patched copy, train_flags 1 (cal_fail 256, adapt_fail 0, as in the CI run of commit 0009998), run
folder build/dev/r6-blocks-tt. `signoff sim signoff/unaroll.toml ring --corner tt` (the new cells
through signoff's netlist): ring_margin_ps 43.837, no error, as in Lane and benches item 23.
`make checks` passes (junction geometry on 209 instances, wirecheck). Not run: the blocks bench at
ss_hot, ss_cold and ff_cold, and the lane at any corner but tt.

## Round 3: junction geometry, buffered codes, real sources and loads

Three changes reached the slicer together: every transistor carries its junction geometry
(`doc/interfaces.md`), the DACs buffer their code bits, and the benches drive and load the StrongARM as
the lane does (its clock from the clock buffer at phase 0's loads, fed by the bench's clock driver; its
inputs behind the summer's output resistance; its outputs into the mux-latch).

### What the junction areas took (old benches and netlists)

Before: the sign-off run of `.ci/run` on commit 9fe98fb (its datasheet), and for the StrongARM's clock to
output the round-2 table below (the StrongARM did not change between them). After: the code of commit
73bf239 with the junction lines and nothing else, its blocks bench at tt (`python3 benches/unaroll.py
blocks --corner tt --dir build/dev/slicer/base_blocks_tt`) and its `meas_slicer.measure` at the other
corners (scratch caller `build/dev/slicer/scratch/base_sd.py`, folders `build/dev/slicer/base_C`).
Each cell is before -> after.

| figure | tt | ss_hot | ss_hot_rlo | ss_cold | ff_cold |
|---|---|---|---|---|---|
| sa_clk_q_ps | 19.5 -> 27.7 | 26.1 -> 37.5 | 26.1 -> 37.5 | 24.6 -> 35.0 | 15.2 -> 21.5 |
| h1_zero_mv | 0.08 -> 0.12 | 0.21 -> 0.01 | 0.23 -> 0.23 | 0.13 -> 0.13 | 0.23 -> 0.23 |
| h1_max_mv | 125.8 -> 125.8 | 119.2 -> 118.8 | 119.0 -> 118.6 | 119.5 -> 119.1 | 132.2 -> 132.2 |
| h1_step_max_mv | 2.04 -> 2.06 | 1.94 -> 1.94 | 1.94 -> 1.92 | 1.95 -> 1.94 | 2.17 -> 2.15 |
| err_thr_max_mv | 459.8 -> 482.2 | 445.8 -> 459.2 | 445.2 -> 458.4 | 437.9 -> 460.3 | 483.3 -> 502.5 |
| trim_range_mv | 59.8 -> 59.8 | 57.1 -> 57.2 | 57.9 -> 57.8 | 56.9 -> 56.9 | 62.3 -> 62.3 |

The StrongARM's clock to output grew by 40 to 44 % (the SR latch's second output and the buffers, each
loaded by its own drains); the DAC figures, which are DC, hardly moved, except the error threshold's top
code, 3 to 5 % higher (cause not pursued).

### What round 3 changed

- **SR latch and buffers in slvt, 4/8 fins** (from lvt 3/6; buffers 3/5 from lvt 2/4). With the
  mux-latch's 5/5-fin slvt input inverter on outp in place of the old AOI22 stand-in (2/2 fins of lvt),
  the junctions and the real clock gave 39.2 ps at ss_hot; the outp rise through the latch's pmos was
  11.5 ps of it. Now 33.7 ps (`slicer_clkq.sp`, sweep in build/dev/slicer/scratch/sw). An nmos pull-up
  on each output driven by ia/ib would save 2.6 ps more at two devices a StrongARM; not taken.
- **Code buffers** in both DACs (above). Devices: thrdac 20 -> 33, trimdac 13 -> 21; in the lane's nine
  pairs 297 -> 486, and the lane's rx from 1,061 to 1,250 BSIM-CMG devices (count of the netlists'
  instances).
- **The N slicer's table.** `slicer_dac.sp` solves every h1 code at s = 1 too, and `slicer_trip.sp`
  bisects four N codes (16, 32, 48, 63) in the same run; one trip-point curve in thp - thn through the
  points of both signs gives both tables. `h1_table(corner, dir, n_table=list)` fills the N table beside
  the P table it returns; `measure` gives the h1 rows as the worse of the two slicers. Cost: 37 % more
  bisection cycles, about 10 CPU-s a corner.
- **Real sources and loads** in the three slicer benches (`doc/interfaces.md`, "Bench sources and
  loads"). With them the threshold gain k at the slow corners rose from 1.51 to 1.59 (h1's LSB at
  ss_hot 1.98 mV, not 1.89; U did not move); the input behind the summer's output and the buffered clock
  were not separated. The aperture is read at the StrongARM's pins: 2.1 to 4.3 ps after the clock's
  50 % (-0.3 to 1.6 ps with ideal inputs at the pins).

### Results (pair_wire = 1; the five locked corners)

Commands, per corner C: `python3 build/dev/slicer/scratch/mine.py C build/dev/slicer/r1-C` (a scratch
caller, not committed, of `meas_slicer.measure` with both tables, `meas_slicer.aperture`,
`meas_digital.measure` and `ring.measure`, exactly as `benches/blocks.py` calls them; output
`build/dev/slicer/r1-C.out`). Each corner 6 to 7 CPU-minutes, two at a time.

| figure | tt | ss_hot | ss_hot_rlo | ss_cold | ff_cold | row |
|---|---|---|---|---|---|---|
| h1_zero_mv (worse of P, N) | 0.15 | 0.29 | 0.50 | 0.19 | 0.16 | <= 2 |
| h1_max_mv (code 63) | 134.0 | 125.2 | 123.9 | 125.7 | 144.6 | >= 100 |
| h1_step_max_mv | 2.40 | 2.25 | 2.24 | 2.24 | 2.59 | <= 4 |
| h1_step_min_mv | 2.03 | 1.90 | 1.88 | 1.92 | 2.20 | >= 0 |
| h1_lsb_mv (P) | 2.13 | 1.98 | 1.96 | 1.99 | 2.29 | 1.6 to 4.0 |
| h1p_zero_mv / h1n_zero_mv | 0.003 / 0.15 | 0.29 / 0.005 | 0.50 / 0.17 | 0.19 / 0.05 | 0.06 / 0.16 | |
| err_thr_max_mv (255) | 531.1 | 487.1 | 482.8 | 492.6 | 579.9 | >= 300 |
| trim_range_mv | 62.8 | 59.3 | 59.4 | 59.3 | 66.8 | >= 40 |
| thr_cm_v | 0.5005 | 0.4755 | 0.4755 | 0.4755 | 0.5255 | |
| dac_uw (both DACs, trim -63, h1 0) | 30.9 | 23.7 | 35.3 | 23.2 | 28.4 | |
| sa_clk_q_ps (10 mV) | 25.2 | 33.7 | 33.6 | 31.1 | 20.0 | <= 40 at ss |
| sa_clk_q_1mv_ps | 28.8 | 39.8 | 39.6 | 36.0 | 22.9 | |
| sa_aperture_ps (at the pins) | 2.95 | 4.03 | 3.91 | 4.29 | 2.10 | |
| sa_kick_mv / cm (three StrongARMs on one summer) | 8.3 / 39 | 9.7 / 31 | 7.1 / 22 | 9.0 / 32 | 9.2 / 60 | |
| sa_uw | 26.7 | 24.4 | 24.4 | 21.6 | 32.1 | |

The DAC alone at DC, with the round-2 code-buffer sizes and then these (`python3 benches/unaroll.py deck
benches/slicer_dac.sp --corner C --dir build/dev/slicer/dacK-C`, K = 1, 2): code-0 offset at the nodes
0.18 / 0.94 mV (tt / ss_hot_rlo) with the round-2 sizes, 0.06 / 0.27 mV now; adjacent steps 0.97 to 1.14
of an LSB; the N slicer's code 63 within 0.04 to 0.12 mV of the P slicer's mirror.

Plot (`doc/plots/slicer_h1.png`, the P slicer's table at the five corners): the outputs above copied to
`build/dev/slicer/plot/res_C.txt`, then `python3 benches/plot_slicer.py --results
build/dev/slicer/plot/res_tt.txt ... res_ff_cold.txt --out build/dev/slicer/plot` (redrawn in round 4).

## Round 2 (before the junction geometry)

### Simulation cost (device counts)

| block | round 1 | round 2 | target | in the lane (x9) |
|---|---|---|---|---|
| thrdac (`grep -c '^N' spice/thrdac.sp`) | 39 | 20 | <= 20 | 351 -> 180 |
| trimdac | 26 | 13 | <= 14 | 234 -> 117 |
| strongarm | 23 | 23 (unchanged) | only for a clear saving | 207 |

The two DACs lose 288 of the lane's about 1800 devices (16 %). Both are now resistive, voltage-mode
DACs: no bias, no servo, no current mirror. Every first-round target still holds at all five corners
(table below). A transient of one StrongARM with its load and the real thrdac and trimdac (2.1 ns, tt,
dev deck `build/dev/slicer/r2/comp`) took 6.3 CPU-s with the round-1 DACs and 3.2 CPU-s with these.
No clear saving was found in the StrongARM (every device has a job: the xa/xb precharge and the buffer
inverters keep it free of memory, the latch's NMOS make the hold static); it is unchanged.


### Results (pair_wire = 1; the five locked corners)

Command, per corner: `cd /work/main && python3 benches/meas_slicer.py --corner C --aperture --table`
(output in `build/dev/slicer/res_C.txt`; run folder `build/dev/slicer/meas-C`; 22 to 32 CPU-s a corner,
two corners at a time).

| figure | target | tt | ss_hot | ss_hot_rlo | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| h1_zero_mv | <= 2 | 0.08 | 0.21 | 0.23 | 0.13 | 0.23 |
| h1_max_mv (code 63) | >= 100 | 125.8 | 119.2 | 119.0 | 119.5 | 132.2 |
| h1_step_max_mv | <= 4 | 2.04 | 1.94 | 1.94 | 1.95 | 2.16 |
| h1_step_min_mv | >= 0 | 1.95 | 1.85 | 1.84 | 1.85 | 1.99 |
| h1_lsb_mv | 1.6 to 4.0 | 2.00 | 1.89 | 1.88 | 1.89 | 2.10 |
| h1_sign_mismatch_mv | - | 0.014 | 0.030 | 0.074 | 0.016 | -0.013 |
| err_thr_max_mv (255) | >= 300 | 459.8 | 445.8 | 445.2 | 437.9 | 483.3 |
| err_thr_c128 / c192 mV | - | 252.7 / 359.4 | 240.2 / 346.7 | 239.6 / 346.1 | 240.0 / 341.9 | 256.4 / 374.9 |
| err_thr_inl_pct (worst of 128/192/255) | printed | 10.8 | 8.3 | 8.1 | 10.5 | 10.7 |
| INL at 128 / 192 (signed %) | - | -1.1 / -6.7 | -0.9 / -4.8 | -0.9 / -4.8 | -1.1 / -6.5 | -4.7 / -7.4 |
| trim_range_mv | >= 40 | 59.8 | 57.1 | 57.9 | 56.9 | 62.3 |
| trim_lsb_mv | <= 1.5 | 0.95 | 0.91 | 0.92 | 0.91 | 0.99 |
| sa_clk_q_ps (10 mV) | <= 40 slow | 19.5 | 26.1 | 26.1 | 24.6 | 15.2 |
| sa_clk_q_1mv_ps | resolves | 22.3 | 29.8 | 29.8 | 28.6 | 17.6 |
| sa_aperture_ps | - | 0.44 | 1.06 | 1.06 | 1.56 | -0.31 |
| thr_cm_v (5/7 vdd) | summer's | 0.4995 | 0.4745 | 0.4744 | 0.4745 | 0.5246 |
| sa_uw (4 GHz, toggling) | - | 14.7 | 13.0 | 13.0 | 11.4 | 18.4 |
| dac_uw (both DACs + 2 x iref) | - | 53.2 | 45.6 | 55.0 | 45.5 | 52.6 |
| sa_kick_mv / cm (behind 1.2 kohm) | small | 3.0 / 30 | 1.9 / 25 | 1.3 / 17 | 2.6 / 28 | 5.4 / 46 |

Round 1 for comparison: dac_uw 78.1 / 64.8 / 82.7 / 64.6 / 75.7; trim_range 64.2 / 76.1 / 51.6 / 76.5 /
76.8; err_thr_max 465.9 / 428.6 / 452.4 / 431.1 / 481.0; h1 LSB 2.00 / 1.83 / 1.93 / 1.84 / 2.06. The
StrongARM rows are the same run for run (its netlist did not change). thr_cm_v sits 0.5 mV under 5/7 vdd
by design: the trim's common mode is centred over its b1 b0 codes. dac_uw now also counts the power
that the code inputs deliver (they drive the node-a resistors); 28 uW of it is the two irefs' 20 uA,
which the DACs no longer need. ss_hot and ss_hot_rlo share the StrongARM figures (no resistor in it).
The round-2 plot came from these outputs (`python3 benches/plot_slicer.py --results
build/dev/slicer/res_tt.txt ... res_ff_cold.txt`); round 3 replaced it.

DAC alone at DC (`python3 benches/unaroll.py deck benches/slicer_dac.sp --corner C`, 2.5 CPU-s):
thp - thn at code 0 is 0.010 / 0.073 / 0.217 / 0.017 / -0.085 mV; U = 1.3145 / 1.2471 / 1.2440 /
1.2485 / 1.3825 mV; adjacent steps within about 2 % of U; DAC INL
against code 64's slope at 255: -0.16 / -0.52 / -0.60 / -0.23 / -0.02 % (leakage of the off sign switches
at 105 C); common mode within 0.5 mV of 5/7 vdd at every code and trim point.

Wire-load study (pair_wire = 2) is a StrongARM figure and was not re-run: round 1, `python3
benches/unaroll.py deck benches/slicer_clkq.sp --corner C --at pair_wire=2`: ss_hot 32.4 ps (1 mV: 36.6),
ss_cold 30.3 ps (34.9), ss_hot_rlo as ss_hot.

## Checks run in round 2 (dev decks in build/dev/slicer/r2, not committed)

- Real DACs in the transient against the decomposition (`r2/comp/runcomp.py C new`: StrongARM clocked
  with the real thrdac and trimdac at h1 code 63, bisection to 0.05 mV from the decomposed value):
  -0.05 mV (tt), -0.15 mV (ss_hot), -0.05 mV (ff_cold).
- Mismatch, 16 fixed seeds (`r2/mm/mm2.py C`: `delvtrand` = N(0, 12 mV/sqrt(nfin)) on every device of
  thrdac and trimdac, rng seed 20261220 + k, DC solve): at tt and ss_hot_rlo the code-0 offset moves by
  under 0.003 mV (worst seed), h1 gain error 0.003 / 0.006 % rms at code 63, common mode 0.0005 /
  0.0008 mV rms, code 255 0.011 / 0.019 % rms, trim reach 0.024 / 0.046 % rms. Round 1's DACs: 2.2 mV
  rms of offset, 1.8 % rms gain error, 2.8 mV rms of common mode. The transistors here only connect
  resistors to the rails; their threshold mismatch reaches the levels only through on-resistances of
  about 0.5 % of the resistors. Resistors carry no mismatch in this project's model; on silicon the
  MSB resistors would need about 0.2 % matching for the error threshold to stay monotonic at code 128.
  This is not the project's mismatch bench (which does not exist yet).
- The whole receiver's operating point as the lane finds it (`r2/rxop/mk2.py default C`: rx behind
  the driver and channel, clocks stopped, `optran 1 0 1 100n 10u 0` as in benches/lane.py, h1 43,
  T 151, nine different trims): every slicer's thp - thn within 0.053 / 0.135 / 0.178 / 0.080 /
  0.008 mV of the DC tables' linear prediction at tt / ss_hot / ss_hot_rlo / ss_cold / ff_cold;
  common modes 0.45 to 0.55 mV either side of 5/7 vdd. Code inputs deliver 8 uW there at tt.
- The ring bench (`benches/ring.py` through `r2/ringrun.py C`, which holds 8 thrdacs and 8 trimdacs):
  ring_margin_ps 47.4 (tt), 48.5 (ss_hot), 46.3 (ff_cold), no errors in 47 checks.
- Twins (below) at tt, ss_hot, ff_cold.

Not re-run in round 2: the memory check (a decision after a forced 1 against one after a forced 0;
round 1: < 0.1 mV behind 8.6 kohm); the new output impedance is 8.4 kohm, within 2 % of the bench's. The
settling of a code change is estimated (tau = 8.4 kohm x 42 fF = 0.36 ns), not simulated.

Per-device offset per sigma of the StrongARM (round 1, tt, one device at +1 sigma): main pair 4.1 mV,
threshold pair 5.3, latch NMOS 4.9 (12 fins; 6.8 at 6 fins), latch PMOS 1.9, precharge 1.5 to 1.9, the
rest < 0.7. StrongARM alone, 16 seeds: 13.7 mV rms at tt (worst 32.7), 14.6 mV rms at ss_hot_rlo (worst
34.7); the trim's least reach, 56.9 mV, is 3.9 sigma of that.

## How the trip point is measured, and why so

A full transient per trial with the DACs in it costs every static device at every time point. So:
1. `slicer_dac.sp` solves the h1 path as rx has it at DC, one operating point per code (h1 codes 0..63,
   the P and N slicers at once, and trim +-63), at reltol 1e-5 by source stepping from zero at every code
   (failure 15; gmin stepping, `noopiter`, gave the same levels to 1 uV in 2.5 times the time:
   doc/design-notes.md, Lane and benches, item 29); `errslice_dac.sp` solves the error slicer at the error
   codes (64, 128, 192, 255 and each bit alone) the same way.
2. `slicer_trip.sp` clocks the StrongARM at 4 GHz with thp/thn at those levels behind the DACs' output
   resistance (network 9 kohm x rscale + 0.45 kohm in parallel with trimdac 76 kohm x rscale + 1.8 kohm)
   and 40 fF x cscale, and bisects a DC input, one clock cycle per trial, to 0.1 mV (8 trials over
   +-25.6 mV for h1 and trim points, 10 over +-102.4 mV for error codes). 10 points in one run. Both DACs
   are linear resistor networks, so this Thevenin form is exact but for the switches' bias dependence.
3. Between the measured h1 codes (0, 16, 32, 48, 63) the threshold is the measured curve at each code's
   own DC thp - thn (monotone cubic): the DAC's steps come from the DC solve.

## Round 5: the error slicer's SR latch (design review L6)

The review of the first lane found the error slicer's SR latch set and reset partly together at
ss_hot_rlo: runts on e and eb, and late resolution. We found the cause in how the latch is driven, not in
its inputs. A decision near the threshold holds the StrongARM at its balance for tens of picoseconds: ra
and rb fall together to about 0.29 V at ss_hot_rlo (the level where the cross-coupled pmos balance the
nmos and the tail) before they part. The 3/5-fin buffer inverters switch above that level, so at the
balance both ia and ib stand at about 0.55 V, and the 8-fin set and reset devices pull outp and outn down
together until the StrongARM parts or the latch resolves itself. The speculative slicers rarely decide
that close to their thresholds, which sit h1 away from the signal; the error slicer decides at the
signal's own level by design (the logic trains T to the data level), so it meets the balance every few
cycles.

The fix is in the error slicer alone: its buffer inverters are 3/2 fins (strongarm's new instance
parameters `wbn`, `wbp`; the speculative pairs keep 3/5). Their threshold lies below the balance level,
so at the balance ia and ib stay under 0.24 V and the set and reset devices stay nearly off; the latch is
set or reset once ra or rb has gone on down. Only a decision within a few microvolts of the threshold,
which the StrongARM has hardly begun by the end of its evaluation, still moves the output that keeps its
bit (by up to 45 mV in the deck below), and for an error bit at its threshold either answer is right.
We tried 6/3 fins first (gates at most 0.15 V at the balance, as fast): with them, and with any nmos of
4 fins or more, a compression bench that ran the phases for one period before its signal (a version we
dropped, doc/design-notes.md, Lane and benches, item 32) stalled at tt where the error slicer resets
(about 200 ps in, with its 2 ps largest step; it ran with 0.1 ps steps and with 3-fin nmos), and a lane at
ss_hot on them ran 43 CPU-minutes without finishing its transient (not examined further). We did not
find the cause inside ngspice.

Scratch deck (not committed): benches/slicer_clkq.sp with its input stepped from 10 mV down to 0.3 uV,
alternating in sign, `python3 benches/unaroll.py deck build/dev/scr/errsa.sp --corner ss_hot_rlo`
(build/dev/scr/errsa-ss_hot_rlo; the variants build/dev/scr/v32 and v63, the error StrongARM's copy
resized), commit e893491. ck0's 50 % rise at the StrongARM to the later SR output's 50 %, the error
StrongARM (xse):

| input (mV) | -10 | +3 | -1 | +0.3 | -0.1 | +0.03 | -0.01 | 0.003 and below |
|---|---|---|---|---|---|---|---|---|
| 3/5 fins (before) | 41.0 ps | 44.7 | 46.3 | 51.9 | 55.7 | 73.7 | keeps its bit, runt to 0.16 V | runts to 0.15 V |
| 3/2 fins | 46.1 ps | 50.3 | 52.7 | 57.3 | 60.0 | 65.3 | 69.5 | runts of 26 and 45 mV, or a switch at 83 to 94 ps |
| 6/3 fins (dropped) | 46.3 ps | 51.1 | 54.2 | 59.9 | 64.2 | keeps its bit | keeps its bit | keeps its bit, within 7 mV of the rails |

The lane prints the latch's worst runt (`err_runt_mv`: an output that ends a cycle where it began it,
its largest move from that rail) and its worst resolution (`err_resolve_ps`: ck0's edge to both outputs
within a tenth of vdd of their final rails), by `unaroll_meas latch` (meas/README.md), as the rows
error_slicer_runt (at most 65 mV) and error_slicer_resolve (at most 90 ps) of signoff/unaroll.toml, whose
comments give the reasons. Lanes (`/usr/bin/time -v python3 benches/unaroll.py lane --corner C --dir
build/dev/g-C`, commit 73f83e4, the mux's final keeper included; before: build/dev/base-ss_hot_rlo,
commit e893491 with the lane saving e, eb and the decision nets' complements, figures by unaroll_meas on
its waveforms):

| figure | ss_hot_rlo before (base-ss_hot_rlo) | tt | ss_hot | ss_hot_rlo | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| err_runt_mv | 123.8 | 21.2 | 15.4 | 15.8 | 17.8 | 26.1 |
| cycles with a runt past vdd/10 | 1 | 0 | 0 | 0 | 0 | 0 |
| err_resolve_ps | 65.6 | 53.6 | 72.5 | 77.3 | 67.4 | 38.4 |
| capture slack of e (capture_2_slack_ps) | 51.6 | 67.5 | 48.7 | 42.9 | 52.7 | 84.0 |
| compression_knee_mv | 315.1 | 313.0 | 342.1 | 291.8 | 393.2 | 338.1 |
| ctle_code | 7 | 7 | 6 | 7 | 6 | 5 |
| energy_pj | 0.211 | 0.201 | 0.159 | 0.211 | 0.148 | 0.198 |

The review saw runts to 0.42 V in 20 of 130 cycles on an earlier netlist; on commit e893491 one cycle in
127 ran past a tenth of vdd (to 0.54 V). The later resolution at the slow corners is the 3/2 inverters'
cost, and e has the time: it is captured 125 ps after ck0's edge. With 6/3 fins the lane at ss_hot_rlo
gave err_runt_mv 18.1 and err_resolve_ps 74.6 (build/dev/new-ss_hot_rlo, commit d12a0de, with the mux's
3+3-fin keeper).

### The error threshold's linearity now

In the CI run of commit ae10627 the blocks bench's `err_thr_inl_pct` (the worst of codes 128, 192 and 255
against code 64's slope) was 2.6, 4.3, 4.2, 3.6 and 3.6 % at tt, ss_hot, ss_hot_rlo, ss_cold and ff_cold.
The -4.8 to -7.4 % at code 192 in round 2's table above are of the round-2 netlists.

## Failures: what failed, its cause, its fix

Round 1 (StrongARM and the first, current-steering DACs):

1. **SR latch memory.** A NAND SR latch on ra/rb gave +-0.7 mV of memory. Cause: the latch gates on
   ra/rb load them by the state they hold. Fix: two equal inverters between ra/rb and the latch; memory
   now < 0.1 mV.
2. **Slow latch.** A NOR2 SR latch after the inverters gave 39.3 ps clk-q at ss_hot_rlo. Fix:
   cross-coupled inverters set/reset by 6-fin NMOS, then sizing: 26.1 ps.
3. **Threshold gain off by 16 % for 25 mV of common mode.** thp/thn at 0.475 V against inputs at 0.5 V
   gave k = 1.27 instead of 1.52. Cause: the pairs start each decision partly in subthreshold, where
   their ratio goes exponentially with the gate difference. Fix (round 1): a servo on thp/thn's common
   mode; round 2: the common mode is a resistor ratio at 5/7 vdd.
4. **The error DAC's top code could not fit with an R-proportional step** (h1's LSB >= 1.6 mV at R x0.8
   needed 0.40 V at the top code at R x1.2). Fix (round 1): the servo made the unit go as 1/R; round 2:
   the step is a resistor ratio times vdd.
5. **DAC mismatch.** Undegenerated subthreshold cells gave 11 mV rms of offset. Fix (round 1): 0.12 V of
   degeneration (2.2 mV); round 2: no current cells at all (under 0.003 mV).
6. **Servo offset and range**, 7. **operating points under mismatch** (singular matrices in the servo's
   gmin stepping), 8. **floor() in B-sources** (NaN at integer codes): all round-1 DAC matters; the
   servo is gone and slicer_dac.sp no longer decodes bits with B-sources.
9. **Time step.** 2 ps steps put trip points off by up to 5 mV; all slicer transients use 1 ps.
10. **Bisection reset too weak** (dev bench): fixed to 0.2 S.
11. **Runs twice.** A netlist `.tran` plus `run` in `.control` runs the analysis twice in batch mode.
    The decks carry their analysis in the netlist only.
12. **Twin aperture.** The first twin decided within a 4 ps window. Fix: a master-slave twin.

Round 2 (the resistive DACs):

13. **Current steering could not reach 20 devices.** An offset-binary cell that keeps the common mode
    fixed needs a mirror and two steering devices a bit: 24 devices for 8 bits before reference, cancel
    and sign; a switched cell (2 devices) moves the common mode by half the code's step (41 mV at h1
    code 63), and k moves 0.66 %/mV with it. A passive network cannot take a single-ended current without
    moving the common mode by at least half the differential. Fix: voltage mode, one inverter a bit (the
    code input is the other half).
14. **nmos sign switches.** With nmos passing the high node, the error DAC at its top codes (node within
    20 mV of vdd at ss) would float. Fix: four PMOS switches, one inverter (an nmos and 1 Mohm) for s.
15. **A DC sweep over the codes gave five wrong points; an operating point could stop off the
    solution.** What failed: the first slicer_dac.sp (a .dc sweep of one code voltage decoded into bits)
    gave steps of -1.36 and +3.9 mV at codes 4 to 15; an inverter output read 0.75 V with vdd at 0.7 V.
    With one fresh operating point per code, code 51 still ended there, and a transient from it kept it
    for 2 ns. Cause: the ASAP7 devices have internal drain and source nodes behind 1 mohm (RDSMOD = 0
    with RSHD = RSHS = 0 floors RSourceGeo/RDrainGeo at 1e-3 ohm in bsimcmg.va); Newton's voltage test
    at the default reltol 1e-3 then passes with tens of uA of KCL error (the nmos reported 43 uA, the
    pmos 20 uA into a node with nothing else but 60 nA). A census of a slice's four DACs over 64 codes
    with default options found up to 5 points per corner 0.07 to 0.31 mV off (none at tt). Fix:
    slicer_dac.sp solves one operating point per code with `.options noopiter reltol=1e-5` (noopiter
    alone still left 0.2 mV errors at ff_cold): all 65 codes exact at every corner. The lane's own
    operating point (optran, source stepping) was checked above and is right.
16. **b0's pull-up taken out of its resistor** made b0's step 4 % long (steps 1.36 / 1.27 mV at tt). Fix:
    the pull-up in series, the resistor at full value: 1.3 % short.
17. **A figure split in two.** A twin run at ff_cold failed with "no figure thn_24": an ngspice note on
    stderr ("Starting dynamic gmin stepping") landed in the middle of the line, since spicerun merges
    stderr into stdout. Fix: slicer_dac.sp keeps its values in variables and echoes every figure after
    the last operating point.
18. **The whole receiver's plain operating point failed** (not-a-number from the model, every stepping
    method) at ss_hot and ff_cold with the new thrdac, in a check deck that used plain `op` and DC
    sources on the pads. It is not the DAC's: with b0's inverter made CMOS it converged at all five
    corners, then a 0.01 % change of one resistor made ff_cold fail again; the round-1 DACs converged in
    the same deck. The lane does not use plain `op` (benches/lane.py: optran, gmin stepping fails on the
    whole rx); with the lane's method the receiver converges at all five corners with either b0 (check
    above). Kept: the 20-device thrdac.

Round 5:

19. **The error slicer's SR latch was set and reset together** (runts on e and eb at ss_hot_rlo, design
    review L6). Cause: near its threshold the StrongARM stands at its balance, ra = rb = 0.29 V at
    ss_hot_rlo, below the switching level of the 3/5-fin buffer inverters, so ia and ib rose together to
    0.55 V. Fix: the error slicer's inverters at 3/2 fins, switching below the balance (round 5 above;
    figures there). 6/3 fins, tried first, stalled ngspice's transient at tt and ss_hot.

## Interfaces to other blocks

- **Interface change** (for doc/interfaces.md): thrdac and trimdac are now both resistive
  voltage DACs on thp/thn. "thrdac holds the load resistors; trimdac sinks its current from the same
  nodes" becomes: thrdac presents 5/7 vdd +- code U/2 (open circuit 2.1065e-3 vdd a code) behind
  9 kohm x rscale, trimdac 5/7 vdd +- code Ut/2 (open circuit 8.27e-3 vdd a code) behind 76 kohm x
  rscale; on the joined nodes U = 1.879e-3 vdd, Ut = 0.893e-3 vdd.
- **Code inputs drive gates only** (round 3). In round 2 they drove node a's resistors and carried DC
  current (up to 21 uA on h1_5, which feeds eight thrdacs), so the register's output resistance
  entered the bit weights and the code sources' power was missing from the lane's energy. Now each bit
  is buffered inside the DAC on its supply, and the DACs' whole current is in vdd's.
- **iref of thrdac and trimdac is no longer used.** The port stays, sunk by 10 kohm inside. slice.sp's
  Iithp, Iithn, Iitrp, Iitrn and errslice's two 20 uA sources can go: 18 x 20 uA x 0.7 V = 252 uW of the
  lane's energy (about 0.016 pJ/bit at 16 Gb/s). If they stay, nothing breaks.
- **Operating points**: with the default reltol 1e-3 a Newton solve on ASAP7 can stop
  at a false point (failure 15). A check deck that loops operating points or sweeps codes should use
  `.options noopiter reltol=1e-5`; the summer's notes saw the same (0.26 mV off at reltol 1e-3).
  Untested idea: a model copy with rdsmod = 2 collapses the two 1 mohm internal nodes of every device
  (the bias-independent resistance joins the intrinsic one), which should also shrink the lane's matrix.
- **spicerun merges stderr into stdout**: a note on stderr can split a figure line (failure 17). Reading
  the two streams apart would remove the hazard for every deck.
- The device table we started from is the sum of three flavours: measured here (tt, 25 C, Vds 0.35 V, 1 fin)
  nmos_rvt 4.4 / 12.7 / 22.4 / 31.4 uA at Vgs 0.4 / 0.5 / 0.6 / 0.7 V; nmos_lvt 10.0 / 19.7 / 29.3 /
  37.3; nmos_slvt 16.0 / 25.8 / 34.6 / 41.5. pmos_rvt 3.5 / 9.6 / 17.3 / 24.7 uA. On-resistance per fin
  at full gate drive (tt / ss 105 C): nmos_lvt 5.3 / 7.3 kohm, pmos_lvt 7.2 / 11.0 kohm; a PMOS pass
  device (gate at 0) at 0.3 V: slvt 20 / 25 kohm, lvt 35 / 38 kohm (ss 0 C: 49).
- The slicer's threshold gain moves 0.66 %/mV with the common-mode difference between the summer's
  output and thp/thn. The DACs now hold 5/7 vdd by ratio (within 0.5 mV; no mismatch). The summer's
  servo offset goes straight into k.
- The error threshold's INL (against code 64's slope) is the StrongARM's: the DAC is linear within
  0.6 %; the StrongARM's main pair compresses at +-230 mV around 0.5 V. In the range the error slicer
  uses (T <= 300 mV, code <= about 150) it is within 1 to 5 %.
- Blocks bench cost: `measure` and `aperture` are 44 to 65 CPU-s a corner in round 3 (DAC DC 5 s, trip
  30 s, clk-q 11 s, aperture 4 s; round 2: 22 to 32 CPU-s).

## Not done

- The project's mismatch bench and its trim search (the 16-seed runs above size the trim and the DACs).
- Noise: not simulated (kT/C of thp/thn with 40 fF: about 0.7 mV rms at the slicer input, estimated).
- Kickback into a real summer: the benches drive through the summer's output resistance and 2 fF (round
  3), not the summer itself.
- The aperture with the real DACs in the transient (thp = thn at 5/7 vdd behind the DACs' resistance).
- The memory check (a decision after a forced 1 against one after a forced 0) with the slvt SR latch
  and buffers: not re-run (round 1: under 0.1 mV).
- The N slicer's table is in `h1_table`'s n_table; the lane (benches/lane.py) still writes the P table
  for both slicers.

## Behavioural twins

The twins keep their ports. Round 3 refitted the StrongARM twin's k (1.62) and output RC (35 ps) to
the tt figures above, not re-run against the transistors; the table below is round 2's.

`spice/behav/strongarm.sp` (master-slave sampler at clk's 50 %, k = 1.52, 25 ps output RC, input
capacitances estimated), `thrdac.sp` (round 2; since round 4 `thrdac_network.sp` on
`thrdac_buffers.sp`, below: 5/7 vdd +- code x 2.1065e-3 vdd / 2 behind 9 kohm x rscale + 0.45 kohm,
40 fF), `trimdac.sp` (5/7 vdd +- code x 8.2685e-3 vdd / 2 behind 76 kohm x rscale + 1.8 kohm).
Command: `UNAROLL_BEHAV=thrdac,trimdac,strongarm python3 benches/meas_slicer.py --corner C --aperture
--dir build/dev/slicer/r2/behav_C`:

| figure | tt twin / transistor | ss_hot twin / transistor | ff_cold twin / transistor |
|---|---|---|---|
| h1_max_mv | 126.0 / 125.8 | 119.8 / 119.2 | 132.4 / 132.2 |
| h1_lsb_mv | 2.00 / 2.00 | 1.90 / 1.89 | 2.10 / 2.10 |
| err_thr_max_mv | 509.7 / 459.8 | 484.4 / 445.8 | 535.4 / 483.3 |
| trim_range_mv | 59.8 / 59.8 | 56.6 / 57.1 | 62.6 / 62.3 |
| sa_clk_q_ps | 18.9 / 19.5 | 18.9 / 26.1 | 18.9 / 15.2 |
| aperture ps | -0.44 / 0.44 | -0.44 / 1.06 | -0.44 / -0.31 |

The twins have no offset, noise, metastability, leakage or corner dependence of k and clk-q, draw no
current from the code inputs, and are linear to the top code (the transistor threshold compresses by
8 to 11 % at code 255).

Round 4 split the thrdac twin at its rails as the transistor DAC is split: `thrdac_buffers.sp` drives
ideal rails (p_j at b_j's level, o_j its complement; `networks` taken, not used) and
`thrdac_network.sp` reads the code from the rails p_j and gives the old twin's levels and impedance.
`UNAROLL_BEHAV=thrdac_network,thrdac_buffers,trimdac,strongarm python3 benches/meas_slicer.py --corner tt
--aperture --dir build/dev/h1/behav-tt` (commit 6bdea7b), twin / transistor (the blocks bench at tt on
the same commit, below): h1_max_mv 134.2 / 134.0, h1_lsb_mv 2.129 / 2.128, err_thr_max_mv 543.1 / 531.1,
trim_range_mv 63.8 / 62.8.
