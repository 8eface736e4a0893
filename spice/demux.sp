* demux: the 4:8 demux of the Unaroll receiver, with the byte clock clkb (2 GHz) and the word clock clkw.
*
* Inputs: the four decisions d0..d3 (slice k samples on the rising edge of its phase ck0/ck90/ck180/ck270,
* its mux-latch holds d_k from about t_k + 45..70 ps to t_k + 250 ps + a few ps), the error bit e (phase 0,
* held by its SR latch from about t_k + 40 ps to t_k + 290 ps) and the four buffered 4 GHz phases.
* Outputs: q7..q0 (q0 = b0, the first bit of the byte, sampled on ck0; q7 = b7), eq1 eq0 (the error bits
* of b4's and b0's samples), clkb and clkw.
*
* Edge plan (t0 = the ck0 edge that samples b0; UI = 62.5 ps; clkb = ck90 / 2 rises at t0 + 62.5 and
* t0 + 562.5 ps and falls at t0 + 312.5 ps, each a ck90 edge, plus clkb's own delay tb, 18 to 31 ps
* over the corners, doc/notes/digital.md):
*   C0  d0 on every ck180 edge: b0 from t0 + 125, b4 from t0 + 375 (2 UI after each sample)
*   C1  d1 on every ck270 edge: b1 from t0 + 187.5, b5 from t0 + 437.5
*   E1  e on every ck180 edge, like C0: e(b0), then e(b4)
*   first nibble and e(b0), on clkb's falling edge (t0 + 312.5 + tb), held for the whole byte:
*     H0 = C0 (b0), H1 = C1 (b1), E0 = E1 (e(b0)), H2 = d2 (b2: 3 UI + tb after its sample, 1 UI before
*     d2 moves), H3 = d3 (b3: 2 UI + tb after its sample)
*   byte register, on clkb's rising edge at t0 + 562.5 + tb (= b7 + 2 UI):
*     q4 = C0 (b4), q5 = C1 (b5), eq1 = E1 (e(b4)), q6 = d2 (b6) and q7 = d3 (b7) straight from the
*     mux-latches: flops;
*     q0..q3 = H0..H3, eq0 = E0: output latches, open while clkb is high. The H flops hold from one
*     falling edge of clkb to the next, so each latch passes one value through the whole of clkb's
*     high half: q0..q3 and eq0 change just after clkb's rising edge, as a flop's q does. (An H flop's
*     slave and a byte-register flop's master would both be open while clkb is low: one latch serves.)
*   clkw = clkb / 2, toggling on clkb's FALLING edges (the logic samples q and eq there).
* q and eq change just after clkb's rising edge; clkb's falling edges and clkw's edges sit in the middle
* of their stable window. The logic samples q and eq on clkb's falling edge.
* Capture edges of the inputs (benches/meas_digital.py reads them from this netlist): d0 and e on ck180,
* d1 on ck270, d2 and d3 on clkb's falling and rising edges. The first design took H0, H1, H2 and
* E0 from d0, d1, d2 and e with enables on their phases; taking them from C0, C1, E1 and d2 on clkb's
* falling edge needs no enable gate and no retimed enable.
*
* Latch (dmx_lat), the only storage cell: a pass gate writes x while g is high; y = !x; an inverter from
* y holds x. The keeper is not clocked: it is the weakest device there is (1 fin, rvt) against a write
* path of 2+2 fins of slvt, so a write overrides it in a few ps (flop clock to q 29 to 38 ps at the slow
* corners, doc/notes/digital.md). 6 devices. Tried and dropped (see the notes):
*   a 1-fin lvt keeper against 1+1 fins of lvt pass gate: the write stalled half way (the fight);
*   1+1 fins of slvt pass gate against the rvt keeper: clock to q 51 to 63 ps at the slow corners;
*   an nmos write pass with a pmos hold pass (no fight, one gate signal): a node written or held through
*   a single device ends where that device stops conducting, so the operating point was singular
*   (the lane's source stepping failed on the demux alone).
* A flop (dmx_ff) is a master (open while ck is low) and a slave (open while ck is high): q = d at ck's
* rising edge. Every node is driven at DC in either clock state: the operating point has a solution with
* the clocks stopped.
* Clocks: the 4 GHz flops take their complement from the opposite phase (ck180 = !ck0, ck270 = !ck90,
* matched by the clock buffers). clkb is the slave output of its divider flop on ck90 (xdivb), clkbb its
* inverter, which is also the divider's d, so it toggles on every ck90 edge. The clkb flops' masters
* close when clkbb falls, one inverter after clkb rises: their hold time includes that lag
* (benches/flop.sp measures it with the same inverter and a larger load).
* Dividers: no reset. Their state at power-up fixes the byte boundary (which of two ck90 edges starts a
* byte) and the word boundary; the logic aligns bytes and words later. No .ic: with the clocks stopped
* (ck90 low, ck270 high) the divider's slave holds and its master follows clkbb, so the operating point
* has a solution. The lane's source stepping may leave a divider at its balance point (clkb about vdd/2);
* the transient leaves it within about 100 ps of the start, before the first clock edge, and benches align
* to clkb's actual edges.
*
* Flavours: slvt pass gates, lvt inverters, rvt keepers. Minimum sizes except the clock and output
* drivers: the capture windows are 60 ps wide or more at the slow corners.
* Every net inside carries 0.15 fF*cscale (x and y in each latch: every flop and latch output, the ports
* among them, to which no level above gives a wire; clkbb and clkwb here). The inputs' wires are in the
* levels above (d0..d3 in slice.sp, e in errslice.sp, the phases in rx.sp).
* 15 flops and 5 latches, 214 devices (the first design had 21 flops of 16 devices with clocked keepers,
* 360 devices). Power budget 0.4 mW (benches/capture.sp prints demux_ma).

* Latch (dmx_lat): transparent while g is high (gb = !g); x = d, y = !d. Sizes by instance.
.subckt dmx_lat d g gb x y vdd vss wyn=1 wyp=2 wg=2
Ngn x g d vss nmos_slvt l=21n nfin={wg}             $ write pass gate, open while g is high: 2+2 fins of
+ asej={wg*8.91e-16} adej={wg*8.91e-16} psej={wg*6.6e-08} pdej={wg*6.6e-08}
Ngp x gb d vdd pmos_slvt l=21n nfin={wg}            $   slvt override the keeper in a few ps
+ asej={wg*8.91e-16} adej={wg*8.91e-16} psej={wg*6.6e-08} pdej={wg*6.6e-08}
Nyn y x vss vss nmos_lvt l=21n nfin={wyn}           $ forward inverter: y = !x, the latch's output; 1/2
+ asej={wyn*8.91e-16} adej={wyn*8.91e-16} psej={wyn*6.6e-08} pdej={wyn*6.6e-08}
Nyp y x vdd vdd pmos_lvt l=21n nfin={wyp}           $   fins write the next latch through its pass gate
+ asej={wyp*8.91e-16} adej={wyp*8.91e-16} psej={wyp*6.6e-08} pdej={wyp*6.6e-08}
Nkn x y vss vss nmos_rvt l=21n nfin=1               $ keeper: x = !y, not clocked; rvt and 1 fin, the
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08
Nkp x y vdd vdd pmos_rvt l=21n nfin=1               $   weakest device there is
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08
Cw_x x vss {0.15f*cscale}
Cw_y y vss {0.15f*cscale}
.ends dmx_lat

* Flop (dmx_ff): q = d at ck's rising edge; ckb = !ck. Master open while ck is low, slave while ck is high.
* Sizes by instance: the master's inverter (wmn/wmp) and the slave's, the output (wqn/wqp).
.subckt dmx_ff d ck ckb q vdd vss wqn=1 wqp=2 wmn=1 wmp=2 wgm=2
xm d ckb ck m mb vdd vss dmx_lat wyn={wmn} wyp={wmp} wg={wgm}   $ master: mb = !d
xs mb ck ckb s q vdd vss dmx_lat wyn={wqn} wyp={wqp}     $ slave: q = !mb = d
.ends dmx_ff

.subckt demux d0 d1 d2 d3 e ck0 ck90 ck180 ck270 q7 q6 q5 q4 q3 q2 q1 q0 eq1 eq0
+ clkb clkw vdd vss

* byte clock: clkb toggles on every ck90 rising edge (d = clkbb). clkb and clkbb each drive 27 latches'
* pass gates (2 fins each) and clkb the port: the divider's slave inverter 6/9 fins (edge 8.5 to 16.5 ps
* over the corners),
* written through its pass gate by a 2/4-fin master inverter; clkbb's inverter 5/7 fins (lag 5.4 to
* 10.2 ps over the corners, doc/notes/digital.md)
xdivb clkbb ck90 ck270 clkb vdd vss dmx_ff wqn=6 wqp=9 wmn=2 wmp=4
Nbbn clkbb clkb vss vss nmos_lvt l=21n nfin=5       $ clkbb = !clkb
+ asej=4.455e-15 adej=4.455e-15 psej=3.3e-07 pdej=3.3e-07
Nbbp clkbb clkb vdd vdd pmos_lvt l=21n nfin=7
+ asej=6.237e-15 adej=6.237e-15 psej=4.62e-07 pdej=4.62e-07
* word clock: clkw toggles on every falling edge of clkb (a rising edge of clkbb); 2/3 fins: the port
xdivw clkwb clkbb clkb clkw vdd vss dmx_ff wqn=2 wqp=3
Nwn clkwb clkw vss vss nmos_lvt l=21n nfin=1        $ clkwb = !clkw, the divider's d: 1 fin pulls low
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08
Nwp clkwb clkw vdd vdd pmos_lvt l=21n nfin=2        $   past the keeper; the pmos needs 2 fins (with 1 it
+ asej=1.782e-15 adej=1.782e-15 psej=1.32e-07 pdej=1.32e-07
*                                                     lost to the master's keeper and clkw stopped)

* b0, b4 and their error bits on every ck180 edge, b1 and b5 on every ck270 edge
xc0 d0 ck180 ck0 c0 vdd vss dmx_ff wgm=1
xc1 d1 ck270 ck90 c1 vdd vss dmx_ff wgm=1
xe1 e ck180 ck0 e1 vdd vss dmx_ff wgm=1

* first nibble and e(b0), on clkb's falling edge, held for the byte; outputs 2/3 fins: each writes an
* output latch, whose x is the port
xh0 c0 clkbb clkb h0 vdd vss dmx_ff wqn=2 wqp=3
xh1 c1 clkbb clkb h1 vdd vss dmx_ff wqn=2 wqp=3
xh2 d2 clkbb clkb h2 vdd vss dmx_ff wqn=2 wqp=3 wgm=1
xh3 d3 clkbb clkb h3 vdd vss dmx_ff wqn=2 wqp=3 wgm=1
xe0 e1 clkbb clkb e0 vdd vss dmx_ff wqn=2 wqp=3

* byte register: flops for b4..b7 and e(b4), outputs 2/3 fins for the logic's inputs; output latches,
* open while clkb is high, for b0..b3 and e(b0): the port is the latch's x (the true sense), driven
* through the open pass gate by the H flop and held by the keeper while clkb is low
xq4 c0 clkb clkbb q4 vdd vss dmx_ff wqn=2 wqp=3
xq5 c1 clkb clkbb q5 vdd vss dmx_ff wqn=2 wqp=3
xq6 d2 clkb clkbb q6 vdd vss dmx_ff wqn=2 wqp=3 wgm=1
xq7 d3 clkb clkbb q7 vdd vss dmx_ff wqn=2 wqp=3 wgm=1
xeq1 e1 clkb clkbb eq1 vdd vss dmx_ff wqn=2 wqp=3
xq0 h0 clkb clkbb q0 q0b vdd vss dmx_lat
xq1 h1 clkb clkbb q1 q1b vdd vss dmx_lat
xq2 h2 clkb clkbb q2 q2b vdd vss dmx_lat
xq3 h3 clkb clkbb q3 q3b vdd vss dmx_lat
xeq0 e0 clkb clkbb eq0 eq0b vdd vss dmx_lat

* wires on the nets that are no latch's x or y
Cw_clkbb clkbb vss {0.15f*cscale}
Cw_clkwb clkwb vss {0.15f*cscale}
.ends demux
