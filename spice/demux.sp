* demux: 4:8 demux with the byte clock clkb (2 GHz) and the word clock clkw (doc/notes/digital.md)

* latch: transparent while g is high (gb = !g); x = d, y = !d; sizes by instance
.subckt dmx_lat d g gb x y vdd vss wyn=1 wyp=2 wg=2
* write pass gate, open while g is high: 2+2 fins of slvt override the keeper in a few ps
Ngn x g d vss nmos_slvt l=21n nfin={wg}
+ asej={wg*8.91e-16} adej={wg*8.91e-16} psej={wg*6.6e-08} pdej={wg*6.6e-08}
Ngp x gb d vdd pmos_slvt l=21n nfin={wg}
+ asej={wg*8.91e-16} adej={wg*8.91e-16} psej={wg*6.6e-08} pdej={wg*6.6e-08}
* forward inverter y = !x, the latch's output: 1/2 fins write the next latch through its pass gate
Nyn y x vss vss nmos_lvt l=21n nfin={wyn}
+ asej={wyn*8.91e-16} adej={wyn*8.91e-16} psej={wyn*6.6e-08} pdej={wyn*6.6e-08}
Nyp y x vdd vdd pmos_lvt l=21n nfin={wyp}
+ asej={wyp*8.91e-16} adej={wyp*8.91e-16} psej={wyp*6.6e-08} pdej={wyp*6.6e-08}
* keeper x = !y, not clocked: rvt and 1 fin, the weakest device there is
Nkn x y vss vss nmos_rvt l=21n nfin=1
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08
Nkp x y vdd vdd pmos_rvt l=21n nfin=1
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08
Cw_x x vss {0.15f*cscale}
Cw_y y vss {0.15f*cscale}
.ends dmx_lat

* flop: q = d at ck's rising edge (ckb = !ck); master open while ck is low, slave while ck is high;
* sizes by instance: the master's inverter (wmn/wmp) and pass gate (wgm), the slave's inverter (wqn/wqp)
.subckt dmx_ff d ck ckb q vdd vss wqn=1 wqp=2 wmn=1 wmp=2 wgm=2
* master: mb = !d
xm d ckb ck m mb vdd vss dmx_lat wyn={wmn} wyp={wmp} wg={wgm}
* slave: q = !mb = d
xs mb ck ckb s q vdd vss dmx_lat wyn={wqn} wyp={wqp}
.ends dmx_ff

.subckt demux d0 d1 d2 d3 e ck0 ck90 ck180 ck270 q7 q6 q5 q4 q3 q2 q1 q0 eq1 eq0
+ clkb clkw vdd vss

* byte clock: clkb toggles on every ck90 rising edge (d = clkbb). clkb and clkbb each drive 27 latches'
* pass gates (2 fins each), clkb the port too: the divider's slave inverter 6/9 fins, written through
* its pass gate by a 2/4-fin master inverter
xdivb clkbb ck90 ck270 clkb vdd vss dmx_ff wqn=6 wqp=9 wmn=2 wmp=4
* clkbb = !clkb: 5/7 fins
Nbbn clkbb clkb vss vss nmos_lvt l=21n nfin=5
+ asej=4.455e-15 adej=4.455e-15 psej=3.3e-07 pdej=3.3e-07
Nbbp clkbb clkb vdd vdd pmos_lvt l=21n nfin=7
+ asej=6.237e-15 adej=6.237e-15 psej=4.62e-07 pdej=4.62e-07
* word clock: clkw toggles on every falling edge of clkb (a rising edge of clkbb); 2/3 fins: the port
xdivw clkwb clkbb clkb clkw vdd vss dmx_ff wqn=2 wqp=3
* clkwb = !clkw, the divider's d: 1 fin pulls low past the master's keeper; the pmos needs 2 fins (with
* 1 it lost to that keeper and clkw stopped)
Nwn clkwb clkw vss vss nmos_lvt l=21n nfin=1
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08
Nwp clkwb clkw vdd vdd pmos_lvt l=21n nfin=2
+ asej=1.782e-15 adej=1.782e-15 psej=1.32e-07 pdej=1.32e-07

* b0, b4 and their error bits on every ck180 edge, b1 and b5 on every ck270 edge. The flops that take
* the decisions and e have 2+2-fin master pass gates and 2/3-fin master inverters: with 1+1 and 1/2
* fins their setup grew to 47 ps at ss_hot once every junction counted and the decisions came from
* their real drivers, which left 2.6 ps of capture slack at ss_hot (22.6 ps now)
xc0 d0 ck180 ck0 c0 vdd vss dmx_ff wgm=2 wmn=2 wmp=3
xc1 d1 ck270 ck90 c1 vdd vss dmx_ff wgm=2 wmn=2 wmp=3
xe1 e ck180 ck0 e1 vdd vss dmx_ff wgm=2 wmn=2 wmp=3

* first nibble and e(b0), on clkb's falling edge, held for the byte; outputs 2/3 fins: each writes an
* output latch, whose x is the port; d2 and d3 take input masters as above
xh0 c0 clkbb clkb h0 vdd vss dmx_ff wqn=2 wqp=3
xh1 c1 clkbb clkb h1 vdd vss dmx_ff wqn=2 wqp=3
xh2 d2 clkbb clkb h2 vdd vss dmx_ff wqn=2 wqp=3 wgm=2 wmn=2 wmp=3
xh3 d3 clkbb clkb h3 vdd vss dmx_ff wqn=2 wqp=3 wgm=2 wmn=2 wmp=3
xe0 e1 clkbb clkb e0 vdd vss dmx_ff wqn=2 wqp=3

* byte register: flops for b4..b7 and e(b4), outputs 2/3 fins for the logic's inputs; output latches,
* open while clkb is high, for b0..b3 and e(b0): the port is the latch's x (the true sense), driven
* through the open pass gate by the H flop and held by the keeper while clkb is low
xq4 c0 clkb clkbb q4 vdd vss dmx_ff wqn=2 wqp=3
xq5 c1 clkb clkbb q5 vdd vss dmx_ff wqn=2 wqp=3
xq6 d2 clkb clkbb q6 vdd vss dmx_ff wqn=2 wqp=3 wgm=2 wmn=2 wmp=3
xq7 d3 clkb clkbb q7 vdd vss dmx_ff wqn=2 wqp=3 wgm=2 wmn=2 wmp=3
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
