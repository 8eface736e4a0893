# Unaroll block interfaces

The electrical contract between the leaf blocks: what each port carries, its level and its sense.
Figures here are targets at the typical corner, not results; results name their runs in the datasheet.

## Supplies, bias and codes
- `vdd` 0.7 V (0.665 to 0.735 over corners), `vss` 0 V. One supply for the whole lane.
- `iref`: every block that needs bias has one `iref` port. The bias block (`spice/bias.sp`, one in
  `rx.sp`) pushes 20 uA nominal from `vdd` into it (15 to 27 uA over the corners); the block sinks it
  into an NMOS diode and mirrors it. No other bias enters. The CTLE's pin sits at about 0.4 V (rvt
  diode), each summer's at about 0.3 V (slvt diode); the bias block's outputs need 0.2 V of
  drain-source or more, so a block's pin must stay under vdd - 0.2 V. The CTLE and the summers use the
  current only as the tail of their common-mode servos. thrdac and trimdac keep the port but need no
  bias (resistor networks): the levels above tie it to vss.
- `bias` ports: `ictle isum0 isum1 isum2 isum3 vdd vss`, one output per block (doc/notes/bias.md).
  `slice` takes its summer's current on its port `iref`.
- Code inputs (`c2..c0`, `cal`, `h2s`, `h2_4..h2_0`, `s`, `b7..b0`, `frc`, `fsel`, ...) are static CMOS
  levels: 0 V or `vdd`. Buses are written MSB first as separate ports (`b7 b6 ... b0`). The DACs' code
  inputs carry DC current (up to about 20 uA on h1_5, which feeds eight thrdacs): the register block
  drives them through about 1 kohm or less. In benches a code at 1 is tied to the lane's vdd, so that
  current counts in the lane's energy. At the rx level the codes are the global nets `cd_<code>`.
- Clock phases `ck0 ck90 ck180 ck270`: 4 GHz, 50 % duty, rail to rail. Slice k samples on the rising edge
  of its phase; ck90 rises 62.5 ps (1 UI) after ck0, and so on.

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
(`make test`) and writes it under a new one (`--write`).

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
| thp/thn | thrdac + trimdac -> one StrongARM | common mode near the summer output's; see below |
| d/db, outp/outn of strongarm | CMOS | full swing |

## Senses
- StrongARM: `outp` goes high when `(inp - inn) > thr`, with `thr = k * (thp - thn) + offset`; `outn`
  is its complement. Rising `clk` starts a decision; the SR latch holds it while `clk` is low.
- thrdac: `thp - thn` is positive for `s = 0` and grows with the code `b7..b0` (linear to the top code):
  5/7 vdd +- code * U/2 behind 9 kohm*rscale, U = 1.879e-3 * vdd, from resistor networks driven by the
  code inputs. trimdac has the same form behind 76 kohm*rscale; both drive the same thp/thn nodes, whose
  voltage is the sum. Sign + 6 bits (trim) and the 6 low bits (h1) or all 8 bits (error threshold) of the
  same unit.
- summer: `outp - outn = A * (inp - inn) - t2 * D2 - t3 * D3`, where `D = +1` when `d = vdd`, `db = 0`,
  and `t = (+1 for sign 0, -1 for sign 1) * code * LSB`.
- mux: `d = frc ? (fsel ? dp : dn) : (sel ? dp : dn)`, transparent while `clk` is high (the 2 UI after
  its slice's phase edge), holding while `clk` is low. `db` is the complement.
- Speculation: P StrongARM of slice k at `+h1`, N at `-h1`; `sel` of slice k's mux is `d` of slice k-1.
- demux: `q7..q0` and `eq1 eq0`, with `clkb` (2 GHz) and `clkw` (1 GHz); see the demux's header for the
  edge plan. `q0` carries the first bit of the byte (sampled on ck0), `eq0` the error bit of that sample.
