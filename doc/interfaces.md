# Unaroll block interfaces

The electrical contract between the leaf blocks: what each port carries, its level and its sense, and
the sources and loads the benches give them. Figures here are targets at the typical corner, not
results; results name their runs in the datasheet and the blocks' notes.

## Supplies, bias and codes
- `vdd` 0.7 V (0.665 to 0.735 over corners), `vss` 0 V. One supply for the whole lane.
- `iref`: every block that needs bias has one `iref` port. The bias block (`spice/bias.sp`, one in
  `rx.sp`) pushes 20 uA nominal from `vdd` into it (15 to 27 uA over the corners); the block sinks it
  into an NMOS diode and mirrors it. No other bias enters. The CTLE's pin sits at about 0.4 V (rvt
  diode), each summer's at about 0.3 V (slvt diode); the bias block's outputs need 0.2 V of
  drain-source or more, so a block's pin must stay under vdd - 0.2 V. The CTLE and the summers use the
  current only as the tail of their common-mode servos. thrdac and trimdac keep the port but need no
  bias (resistor networks): the levels above tie it to vss. thrdac_network and thrdac_buffers have none.
- `bias` ports: `ictle isum0 isum1 isum2 isum3 vdd vss`, one output per block (doc/notes/bias.md).
  `slice` takes its summer's current on its port `iref`.
- Code inputs (`c2..c0`, `cal`, `h2s`, `h2_4..h2_0`, `s`, `b7..b0`, `frc`, `fsel`, ...) are static CMOS
  levels: 0 V or `vdd`. Buses are written MSB first as separate ports (`b7 b6 ... b0`). Every code bit
  of the threshold and trim DACs is buffered on the lane's supply (thrdac_buffers, trimdac), so the code
  inputs see gates only and the register's output resistance does not enter the threshold (the h1 rows
  are measured with 1 kohm in series with every code pin). In benches a code at 1 is tied to the lane's
  vdd. At the rx level the codes are the global nets `cd_<code>`.
- Clock phases `ck0 ck90 ck180 ck270`: 4 GHz, 50 % duty, rail to rail. Slice k samples on the rising edge
  of its phase; ck90 rises 62.5 ps (1 UI) after ck0, and so on. The phases may stop only in a quadrature
  state (two adjacent phases high, the other two low) or with the logic held in reset: with all four low
  the byte divider runs by itself and clocks the logic far above 1 GHz.

## Ports of the slicer and the digital blocks

| block | ports (in order) | notes |
|---|---|---|
| strongarm | `inp inn clk outp outn thp thn vdd vss` (param `wire`) | `outp`, `outn`: SR latch outputs, full swing, held while `clk` is low |
| thrdac_network | `s o7..o0 p7..p0 thp thn vdd vss` | one StrongARM's threshold network: `s`: sign; `p7..p0` the magnitude's rails, `o7..o0` their complements, from thrdac_buffers; sign switches and 40 fF holds inside |
| thrdac_buffers | `b7..b0 o7..o0 p7..p0 vdd vss` (param `networks`) | code buffers: `p_j` = `b_j`, `o_j` = not `b_j`, sized for `networks` networks on the rails |
| thrdac (level) | `s b7 b6 b5 b4 b3 b2 b1 b0 iref thp thn vdd vss` | one network on a buffer set of its own (networks = 1), the error slicer's DAC; `s`: sign; `b7..b0`: magnitude; `iref` unused, 10 kohm to vss inside |
| trimdac | `s b5 b4 b3 b2 b1 b0 iref thp thn vdd vss` | on the same `thp`/`thn` as thrdac_network; `iref` unused |
| mux | `dp dn sel frc fsel clk d db vdd vss` (param `wire`) | `dp`/`dn` from the P and N SR latches, `sel` = previous slice's `d` |
| demux | `d0 d1 d2 d3 e ck0 ck90 ck180 ck270 q7..q0 eq1 eq0 clkb clkw vdd vss` | `q0` carries the byte's first bit (sampled on ck0), `eq0` its error bit |
| clkbuf | `ckin ckout vdd vss` | one per phase, non-inverting |

The slicer's threshold and trim DACs drive `thp`/`thn` as 5/7 vdd +- code x U/2 behind 9 kohm x rscale
(thrdac_network, U = 1.879e-3 vdd a code on the joined nodes) and 76 kohm x rscale (trimdac, Ut = 0.893e-3
vdd), in parallel. A threshold network takes its code as rails, `p_j` at `b_j`'s level and `o_j` at its
complement, from a set of code buffers that can serve several networks: the buffers' fins grow and their
pull-ups shrink with `networks`, so each network sees the same on-resistance, 0.1 to 0.15 % of its
largest resistors. rx has one set for the eight h1 networks; the error slicer's thrdac has its own.
The mux is transparent while `clk` is high (the 2 UI after its slice's phase edge).

## The levels above: slice, errslice and rx

**slice** (`spice/slice.sp`) is one quarter-rate speculative DFE slice: the summer takes taps 2 and 3 off
the CTLE's output, the P StrongARM decides against +h1 and the N StrongARM against -h1, and the
mux-latch passes one of them on, chosen by d[n-1] from the previous slice or forced in calibration.

| port | meaning | wire |
|---|---|---|
| `inp inn` | the CTLE's output, shared by the four slices | in rx.sp |
| `ck` | this slice's buffered phase | in rx.sp |
| `sel` | d of the previous slice | in the previous slice |
| `d db` | this slice's decision and its complement, from the mux-latch | here: 1 fF*cscale*pair_wire |
| `d2 d2b d3 d3b` | the decisions of slices k-2 and k-3, for taps 2 and 3 | in their own slices |
| `h1o7..h1o0`, `h1p7..h1p0` | the h1 rails from rx's h1 buffers; P's network takes sign 0 (+h1), N's sign 1 (-h1) | in rx.sp |
| `tps tp5..tp0`, `tns tn5..tn0` | offset trims of P and of N, sign and 6 bits | none |
| `h2s h2_4..h2_0`, `h3s h3_4..h3_0` | tap codes, shared by the four slices | none |
| `frc fsel` | mux force: frc = 1 gives d = fsel ? P : N | none |
| `sump sumn` | the summer's output; slice 0 feeds the error slicer with it | in rx.sp |
| `iref` | 20 uA from the bias block into the summer | in rx.sp |
| `vdd vss` | supply | |

Inside the slice, nets between its blocks carry 0.15 fF*cscale, and the speculative pair's outputs into
the mux carry that times pair_wire. The trimdacs' iref ports are tied to vss.

**errslice** (`spice/errslice.sp`) is the error slicer: a StrongARM on its own branch of summer 0's
output, sampling on phase 0 with slice 0, at the error threshold T of an 8-bit thrdac (the same network
as h1's on a code-buffer set of its own, so one code is one voltage in both) plus its own trimdac. Its SR
latch holds e until the next phase-0 decision, and the demux captures e 2 UI after its sample. It is not
a speculative pair, so its StrongARM keeps wire = 1.

| port | meaning | wire |
|---|---|---|
| `inp inn` | summer 0's output | in rx.sp |
| `ck` | the buffered phase 0 | in rx.sp |
| `e eb` | the error bit (1: the sample lies above T) and its complement | here: 1 fF*cscale, across the slices |
| `ts t7..t0` | error threshold, sign and 8 bits | none |
| `trs tr5..tr0` | the error slicer's trim, sign and 6 bits | none |
| `vdd vss` | supply | |

**rx** (`spice/rx.sp`) is the receiver from the pads to the demux's outputs: term, CTLE, bias, four clock
buffers, the h1 code buffers, four slices, the error slicer and the demux. The h1 code buffers
(thrdac_buffers with networks = 8, bits 7 and 6 tied to vss) take `cd_h1_5..cd_h1_0` and drive the 16
h1 rails that all four slices take. Slice k samples on its phase; its mux selects with
d[n-1] from slice k-1, and its summer takes tap 2 from slice k-2 and tap 3 from slice k-3 (that is, k+1).

| port | meaning |
|---|---|
| `padp padn` | the pads, the channel's far end with its 150 fF |
| `ck0in ck90in ck180in ck270in` | the four 4 GHz phases from the bench |
| `q7..q0 eq1 eq0 clkb clkw` | the demux's outputs |
| `vdd vss` | supply |

The static codes from the logic's registers are the global nets `cd_<code>`, not ports, because ngspice
45 connects a subcircuit's ports wrongly past the 100th without a warning, and rx with every code as a
port had 116 (`doc/design-notes.md`, Lane and benches, item 2). A bench drives each with a source at 0 or
vdd (`benches/rxdeck.py`).

| nets | code |
|---|---|
| `cd_c2..cd_c0`, `cd_cal` | CTLE code and calibration switch |
| `cd_h1_5..cd_h1_0` | h1 magnitude, into rx's h1 code buffers |
| `cd_h2s cd_h2_4..cd_h2_0`, `cd_h3s cd_h3_4..cd_h3_0` | taps 2 and 3 |
| `cd_frc cd_fsel` | mux force (calibration) |
| `cd_ts cd_t7..cd_t0`, `cd_trs cd_tr5..cd_tr0` | error threshold and the error slicer's trim |
| `cd_sKps cd_sKp5..cd_sKp0`, `cd_sKns cd_sKn5..cd_sKn0` | trims of slice K's P and N slicers |

In rx.sp the nets that cross between slices (the CTLE's output, the buffered phases, summer 0's branch to
the error slicer, the bias lines, the h1 rails) carry 1 fF*cscale, the decision nets carry theirs in
slice.sp, and the nets local to this level (pads, vcm) 0.15 fF*cscale. The code nets are static levels
and carry no wire.

## Junction geometry
The ASAP7 cards give a transistor's drain and source junction capacitance only through its instance
geometry, which defaults to zero. Every transistor in `spice/` carries one per-fin rule, on a
continuation line under the instance. A fin's source or drain is taken as the fin pitch (27 nm) by the
source/drain length between gates (the 54 nm contacted poly pitch less the 21 nm gate, 33 nm), with
its two long sides as perimeter:

| parameter | per fin |
|---|---|
| `asej`, `adej` | 27 nm x 33 nm = 8.91e-16 m^2 |
| `psej`, `pdej` | 2 x 33 nm = 6.6e-8 m |

At 0.35 V of reverse bias this gives about 0.03 fF a fin on each of drain and source (a 300-fin device
about 9 fF), almost all of it sidewall. `benches/junction.py` checks every instance against the rule
(`make test`) and writes it under a new one (`--write`). A fin count that is an expression of a
subcircuit parameter (`nfin={64*networks}`) carries the rule as expressions of the same parameter
(`asej={64*networks*8.91e-16}` and so on).

## Passives and wire loads
- Every on-die resistor is written `{R*rscale}`, every on-die capacitor `{C*cscale}`.
- Every net inside a block carries `{0.15f*cscale}` to `vss`; inside `strongarm` and `mux`
  `{0.15f*cscale*wire}`, where `wire` is a subcircuit parameter (default 1) that the speculative pairs
  and their muxes receive as `wire={pair_wire}`; the error StrongARM keeps `wire=1`.
- In `slice.sp` and `rx.sp`: nets that cross between slices carry `{1f*cscale}`; the decision nets that a
  mux drives (to the next mux, the taps and the demux) carry `{1f*cscale*pair_wire}`.
- The channel, the bench driver and its 100 nF coupling capacitors carry no spread.

## Signal path and levels (tt targets)
| net | from -> to | level |
|---|---|---|
| padp/padn | channel -> term, ctle | common mode = vcm; about 120 mV pulse cursor after 16 dB |
| vcm | term (on-die divider, decoupled) -> ctle | 5/7 vdd, the CTLE's input common mode and its output common mode's target |
| ctle outp/outn | ctle -> four summers | common mode held at vcm by the CTLE's servo (within 3 mV); the summers' input window is 0.45 to 0.55 V |
| summer outp/outn | summer -> its two StrongARMs (summer 0: and the error StrongARM) | common mode held at 5/7 vdd by the summer's servo (within 1 mV); cursor 100 to 150 mV |
| thp/thn | thrdac_network + trimdac -> one StrongARM | common mode near the summer output's; see below |
| d/db, outp/outn of strongarm | CMOS | full swing |

## Senses
- StrongARM: `outp` goes high when `(inp - inn) > thr`, with `thr = k * (thp - thn) + offset`; `outn`
  is its complement. Rising `clk` starts a decision; the SR latch holds it while `clk` is low.
- thrdac_network (and thrdac): `thp - thn` is positive for `s = 0` and grows with the code on its rails,
  `b7..b0` (linear to the top code): 5/7 vdd +- code * U/2 behind 9 kohm*rscale, U = 1.879e-3 * vdd, from
  resistor networks driven by the buffered code. trimdac has the same form behind 76 kohm*rscale; both
  drive the same thp/thn nodes, whose voltage is the sum. Sign + 6 bits (trim) and the 6 low bits (h1) or
  all 8 bits (error threshold) of the same unit.
- summer: `outp - outn = A * (inp - inn) - t2 * D2 - t3 * D3`, where `D = +1` when `d = vdd`, `db = 0`,
  and `t = (+1 for sign 0, -1 for sign 1) * code * LSB`.
- mux: `d = frc ? (fsel ? dp : dn) : (sel ? dp : dn)`, transparent while `clk` is high (the 2 UI after
  its slice's phase edge), holding while `clk` is low. `db` is the complement.
- Speculation: P StrongARM of slice k at `+h1`, N at `-h1`; `sel` of slice k's mux is `d` of slice k-1.
- demux: `q7..q0` and `eq1 eq0`, with `clkb` (2 GHz) and `clkw` (1 GHz); the edge plan is in
  doc/notes/digital.md. `q0` carries the first bit of the byte (sampled on ck0), `eq0` the error bit of
  that sample. q and eq change just after clkb's rising edge; the logic samples them on clkb's falling
  edge, where clkw toggles.

## Bench sources and loads
The benches feed each block as the lane does, through a real source impedance with a real edge, and load
each output with its next stage (`benches/driver.sp` holds the bench sources).

| input | source in the benches | edge and impedance |
|---|---|---|
| pads | bench driver: PRBS7 as B sources of time (tanh edges), 50 ohm a side, 100 nF coupling | 16 ps edges (10-90 %), 0.8 Vppd |
| bench phases ck0in..ck270in | `clkdrv`: an ideal 4 GHz waveform (8 ps edges 10-90 %, in quadrature) through two slvt inverters (2/3 and 3/4 fins) on their own supply, and 2 fF*cscale of route | 20-80 % into a clock buffer: 11 ps at tt, 14 to 16 ps at the slow corners, 8 to 9 ps at ff_cold; the inverter's output resistance, 1.5 to 3 kohm |
| StrongARM, mux and demux clocks | the clock buffer at its phase's loads, from `clkdrv` | 7 to 11 ps (20-80 %) |
| StrongARM inputs | the summer's output: 1.2 kohm*rscale and 2 fF a side | the summer's pole with its loads |
| StrongARM thresholds | the DACs' level behind their 8.4 kohm (x rscale) and 40 fF*cscale | static |
| mux dp, dn; demux e | `srdrv`: the SR latch's output strength (6-fin lvt nmos, 3-fin lvt pmos) | into a mux input: rise 6 to 10 ps, fall 3 to 4 ps |
| demux d0..d3 (flop and demux benches) | `muxdrv`: an inverter and slvt output stacks of 18 pmos and 13 nmos fins (the mux-latch's own are 42/30 since round 3), with a decision net's 1 fF*cscale of wire and 3 fF of gates | 10 to 19 ps |
| mux sel | a second mux-latch | its own |
| codes | register through 1 kohm (DAC and mux benches), else tied to 0 or vdd | static |

A clock net that a bench does not build in full carries the rest of its phase's loads as the charge they
draw on an edge (two StrongARM clock pins 3.3 fF, a mux-latch's 3.9 fF, two flop pins 0.4 fF at tt).
Quadrature is ideal at the bench phases: the phase generator is not part of this design.
