* demux: the 4:8 demux of the Unaroll receiver, with the byte clock clkb (2 GHz) and the word clock clkw.
*
* Inputs: the four decisions d0..d3 (slice k samples on the rising edge of its phase ck0/ck90/ck180/ck270,
* its mux-latch holds d_k from about t_k + 45..70 ps to t_k + 250 ps + a few ps), the error bit e (phase 0,
* held by its SR latch from about t_k + 40 ps to t_k + 290 ps) and the four buffered 4 GHz phases.
* Outputs: q7..q0 (q0 = b0, the first bit of the byte, sampled on ck0; q7 = b7), eq1 eq0 (the error bits
* of b4's and b0's samples), clkb and clkw.
*
* Edge plan (t0 = the ck0 edge that samples b0; UI = 62.5 ps; clkb = ck90 / 2 rises at t0 + 62.5 and
* t0 + 562.5 ps and falls at t0 + 312.5 ps, each a ck90 edge):
*   every d_k is captured 2 UI after its sample: d0 on ck180, d1 on ck270, d2 on ck0, d3 on ck90;
*   H0 = b0   d0 on ck180 at t0 + 125    } enable flops, enabled in the byte's first half (clkb high;
*   H1 = b1   d1 on ck270 at t0 + 187.5  } for H0 its retimed copy en180, below): they load on that
*   H2 = b2   d2 on ck0   at t0 + 250    } half's edge and hold through the second half
*   H3 = b3   d3 on clkb's falling edge, t0 + 312.5 (a ck90 edge)
*   C0 = b4   d0 on every ck180 edge: holds b4 from t0 + 375 to t0 + 625
*   C1 = b5   d1 on every ck270 edge: holds b5 from t0 + 437.5 to t0 + 687.5
*   E0 = e(b0) e on ck180 with enable en180, like H0;  E1 = e(b4) e on every ck180 edge, like C0
*   byte register, on clkb's rising edge at t0 + 562.5 ps (= b7 + 2 UI, a ck90 edge):
*     q0..q3 = H0..H3, q4 = C0, q5 = C1, q6 = d2 (b6) and q7 = d3 (b7) straight from the mux-latches,
*     eq0 = E0, eq1 = E1.
*   clkw = clkb / 2, toggling on clkb's FALLING edges (design review follow-up, issue 5, case 2).
* q and eq change just after clkb's rising edge (a flop's clock-to-q); clkb's falling edges and clkw's
* edges sit in the middle of their stable window. The logic samples q and eq on clkb's falling edge.
*
* Enables: H1 and H2 take clkb itself; H0 and E0 (on ck180, whose edges come only 62.5 ps after clkb's
* edges less clkb's own delay from ck90, 27 to 33 ps) take en180, clkbb retimed on ck0, which changes
* 125 ps away from every ck180 edge.
*
* Flops (dmx_ff): static master-slave, rising edge, non-inverting: a pass gate into each latch and a
* clocked inverter that closes the latch's loop while its pass gate is off, so every node is driven at
* all times (no floating node for the operating point, and a stopped clock keeps the byte; each closed
* latch is a loop with three DC solutions, which the benches' operating point resolves by gmin stepping,
* .option noopiter). The 4 GHz flops take their complement clock from the opposite phase (ck180 = !ck0,
* ck270 = !ck90), which the clock buffers deliver with matched delay: no local clock inverter. The clkb
* flops take clkbb from one shared inverter; its lag widens their hold time (benches/flop.sp measures it
* with that inverter).
* Dynamic C2MOS flops (10 devices instead of 16) were tried first and dropped: with their floating nodes
* the operating point failed (not-a-number in the kit's model) unless every node got a shunt resistor.
*
* Dividers: clkb is a toggle flop on ck90 (dmx_div), clkw a toggle flop on clkb's falling edge. They have
* no reset: their state at power-up fixes the byte boundary (which of two ck90 edges starts a byte) and
* the word boundary, and the logic aligns bytes and words later. In simulation they need no .ic: the
* operating point puts each in one of its two states, and benches align to clkb's actual edges.
*
* Flavour: lvt throughout, minimum sizes except the clock drivers and the outputs (the capture windows
* are 60 ps wide or more at the slow corners, the speed is ample). Every net inside carries
* 0.15 fF*cscale; so do the outputs, to which no level above gives a wire. The inputs' wires are in the
* levels above (d0..d3 in slice.sp, e in errslice.sp, the phases in rx.sp).
* 21 flops, 360 devices. Power budget 0.4 mW (benches/capture.sp prints demux_ma).

* Flop (dmx_ff): q = d at ck's rising edge; ckb = !ck. Static master-slave: a pass gate into each latch
* and a clocked inverter that closes its loop while the pass gate is off.
.subckt dmx_ff d ck ckb q vdd vss wqn=1 wqp=2
Nmgn m ckb d vss nmos_lvt l=21n nfin=1              $ master pass gate, on while ck is low: minimum, it
Nmgp m ck d vdd pmos_lvt l=21n nfin=1               $   drives one inverter and the keeper's drains
Nmin mb m vss vss nmos_lvt l=21n nfin=1             $ master inverter: drives the slave pass gate and the
Nmip mb m vdd vdd pmos_lvt l=21n nfin=1             $   master keeper: minimum
Nmk1 mkp mb vdd vdd pmos_lvt l=21n nfin=1           $ master keeper, m = !mb while ck is high: minimum,
Nmk2 m ckb mkp vdd pmos_lvt l=21n nfin=1            $   it only holds m and is off while the pass gate
Nmk3 m ck mkn vss nmos_lvt l=21n nfin=1             $   writes
Nmk4 mkn mb vss vss nmos_lvt l=21n nfin=1
Nsgn s ck mb vss nmos_lvt l=21n nfin=1              $ slave pass gate, on while ck is high
Nsgp s ckb mb vdd pmos_lvt l=21n nfin=1
Nqn q s vss vss nmos_lvt l=21n nfin={wqn}           $ slave inverter, the output: 1/2 fins for the next
Nqp q s vdd vdd pmos_lvt l=21n nfin={wqp}           $   flop's input, 2/4 in the byte register (the port)
Nsk1 skp q vdd vdd pmos_lvt l=21n nfin=1            $ slave keeper, s = !q while ck is low: minimum
Nsk2 s ck skp vdd pmos_lvt l=21n nfin=1
Nsk3 s ckb skn vss nmos_lvt l=21n nfin=1
Nsk4 skn q vss vss nmos_lvt l=21n nfin=1
Cw_m m vss {0.15f*cscale}
Cw_mb mb vss {0.15f*cscale}
Cw_mkp mkp vss {0.15f*cscale}
Cw_mkn mkn vss {0.15f*cscale}
Cw_s s vss {0.15f*cscale}
Cw_skp skp vss {0.15f*cscale}
Cw_skn skn vss {0.15f*cscale}
.ends dmx_ff

* Enable flop (dmx_ffe): q = (en ? d : q) at ck's rising edge; enb = !en.
.subckt dmx_ffe d en enb ck ckb q vdd vss
Ngdn x en d vss nmos_lvt l=21n nfin=1               $ pass gate for d while en is high: minimum, it
Ngdp x enb d vdd pmos_lvt l=21n nfin=1              $   drives one master pass gate
Ngqn x enb q vss nmos_lvt l=21n nfin=1              $ pass gate for the held bit while en is low
Ngqp x en q vdd pmos_lvt l=21n nfin=1
xff x ck ckb q vdd vss dmx_ff
Cw_x x vss {0.15f*cscale}
.ends dmx_ffe

* Divider flop (dmx_div): a dmx_ff with a buffer and an output stage that drives a clock net; it inverts
* (q = !d at ck's rising edge), so with d = q it toggles at every rising edge of ck.
.subckt dmx_div d ck ckb q vdd vss
Nmgn m ckb d vss nmos_lvt l=21n nfin=1              $ master as in dmx_ff
Nmgp m ck d vdd pmos_lvt l=21n nfin=1
Nmin mb m vss vss nmos_lvt l=21n nfin=1
Nmip mb m vdd vdd pmos_lvt l=21n nfin=1
Nmk1 mkp mb vdd vdd pmos_lvt l=21n nfin=1
Nmk2 m ckb mkp vdd pmos_lvt l=21n nfin=1
Nmk3 m ck mkn vss nmos_lvt l=21n nfin=1
Nmk4 mkn mb vss vss nmos_lvt l=21n nfin=1
Nsgn s ck mb vss nmos_lvt l=21n nfin=1              $ slave pass gate: drives the output stage
Nsgp s ckb mb vdd pmos_lvt l=21n nfin=1
Nbn sq s vss vss nmos_lvt l=21n nfin=2              $ buffer: the output stage's 12 fins are a fan-out
Nbp sq s vdd vdd pmos_lvt l=21n nfin=2              $   of 3; it also closes the slave loop (sq = !s)
Nsk1 skp sq vdd vdd pmos_lvt l=21n nfin=1           $ slave keeper, s = !sq while ck is low
Nsk2 s ck skp vdd pmos_lvt l=21n nfin=1
Nsk3 s ckb skn vss nmos_lvt l=21n nfin=1
Nsk4 skn sq vss vss nmos_lvt l=21n nfin=1
Non q sq vss vss nmos_lvt l=21n nfin=5              $ output stage: drives the clock net (about 3 fF:
Nop q sq vdd vdd pmos_lvt l=21n nfin=7              $   flop clocks, pass gates, its inverter, the port)
Cw_m m vss {0.15f*cscale}
Cw_mb mb vss {0.15f*cscale}
Cw_mkp mkp vss {0.15f*cscale}
Cw_mkn mkn vss {0.15f*cscale}
Cw_s s vss {0.15f*cscale}
Cw_sq sq vss {0.15f*cscale}
Cw_skp skp vss {0.15f*cscale}
Cw_skn skn vss {0.15f*cscale}
.ends dmx_div

* clkbb = !clkb: the byte register's and the enable gates' complement clock, and the clkb divider's d
.subckt dmx_ckinv a y vdd vss
Nn y a vss vss nmos_lvt l=21n nfin=3                $ drives 12 flops' complement clocks, 4 pass gates'
Np y a vdd vdd pmos_lvt l=21n nfin=4                $   enb and the clkw divider: about 1.5 fF
.ends dmx_ckinv

.subckt demux d0 d1 d2 d3 e ck0 ck90 ck180 ck270 q7 q6 q5 q4 q3 q2 q1 q0 eq1 eq0
+ clkb clkw vdd vss

* byte clock: clkb toggles on every ck90 rising edge; clkbb is its complement
xdivb clkb ck90 ck270 clkb vdd vss dmx_div
xbb clkb clkbb vdd vss dmx_ckinv

* word clock: clkw toggles on every falling edge of clkb (a rising edge of clkbb)
xdivw clkw clkbb clkb clkwq vdd vss dmx_ff
Nwn clkw clkwq vss vss nmos_lvt l=21n nfin=2        $ clkw = !clkwq: the divider's d and the port to the
Nwp clkw clkwq vdd vdd pmos_lvt l=21n nfin=3        $   logic (about 1 fF with its route)

* enable of the ck180 flops: clkbb retimed on ck0, high from t0 to t0 + 250 ps (clkb itself changes
* only 62.5 ps - t(ck90 -> clkb) before the ck180 edges, too close at the slow corners)
xen clkbb ck0 ck180 en180 vdd vss dmx_ff
Nenn en180b en180 vss vss nmos_lvt l=21n nfin=1     $ its complement: two pass gates' enb, minimum
Nenp en180b en180 vdd vdd pmos_lvt l=21n nfin=1

* first nibble, held through the byte
xh0 d0 en180 en180b ck180 ck0 h0 vdd vss dmx_ffe
xh1 d1 clkb clkbb ck270 ck90 h1 vdd vss dmx_ffe
xh2 d2 clkb clkbb ck0 ck180 h2 vdd vss dmx_ffe
xh3 d3 clkbb clkb h3 vdd vss dmx_ff
* b4, b5: captured on every edge of their phase
xc0 d0 ck180 ck0 c0 vdd vss dmx_ff
xc1 d1 ck270 ck90 c1 vdd vss dmx_ff
* error bits of b0 (held) and b4
xe0 e en180 en180b ck180 ck0 e0 vdd vss dmx_ffe
xe1 e ck180 ck0 e1 vdd vss dmx_ff

* byte register, on clkb's rising edge; b6 and b7 straight from the mux-latches
xq0 h0 clkb clkbb q0 vdd vss dmx_ff wqn=2 wqp=4
xq1 h1 clkb clkbb q1 vdd vss dmx_ff wqn=2 wqp=4
xq2 h2 clkb clkbb q2 vdd vss dmx_ff wqn=2 wqp=4
xq3 h3 clkb clkbb q3 vdd vss dmx_ff wqn=2 wqp=4
xq4 c0 clkb clkbb q4 vdd vss dmx_ff wqn=2 wqp=4
xq5 c1 clkb clkbb q5 vdd vss dmx_ff wqn=2 wqp=4
xq6 d2 clkb clkbb q6 vdd vss dmx_ff wqn=2 wqp=4
xq7 d3 clkb clkbb q7 vdd vss dmx_ff wqn=2 wqp=4
xeq0 e0 clkb clkbb eq0 vdd vss dmx_ff wqn=2 wqp=4
xeq1 e1 clkb clkbb eq1 vdd vss dmx_ff wqn=2 wqp=4

* wires on every net inside
Cw_clkbb clkbb vss {0.15f*cscale}
Cw_clkwq clkwq vss {0.15f*cscale}
Cw_en180 en180 vss {0.15f*cscale}
Cw_en180b en180b vss {0.15f*cscale}
Cw_h0 h0 vss {0.15f*cscale}
Cw_h1 h1 vss {0.15f*cscale}
Cw_h2 h2 vss {0.15f*cscale}
Cw_h3 h3 vss {0.15f*cscale}
Cw_c0 c0 vss {0.15f*cscale}
Cw_c1 c1 vss {0.15f*cscale}
Cw_e0 e0 vss {0.15f*cscale}
Cw_e1 e1 vss {0.15f*cscale}
* the outputs: no level above gives them a wire (they run to the logic), so their local wire is here
Cw_clkb clkb vss {0.15f*cscale}
Cw_clkw clkw vss {0.15f*cscale}
Cw_q7 q7 vss {0.15f*cscale}
Cw_q6 q6 vss {0.15f*cscale}
Cw_q5 q5 vss {0.15f*cscale}
Cw_q4 q4 vss {0.15f*cscale}
Cw_q3 q3 vss {0.15f*cscale}
Cw_q2 q2 vss {0.15f*cscale}
Cw_q1 q1 vss {0.15f*cscale}
Cw_q0 q0 vss {0.15f*cscale}
Cw_eq1 eq1 vss {0.15f*cscale}
Cw_eq0 eq0 vss {0.15f*cscale}
.ends demux
