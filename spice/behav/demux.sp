* demux (behavioural twin of spice/demux.sp, same ports): analog B-sources, the cell's timing at tt.
*
* The same edge plan as the cell (see spice/demux.sp): H0 H1 H2 E0 held through the byte (H0 and E0
* enabled by en180 = clkbb retimed on ck0, H1 and H2 by clkb), H3 on clkb's falling edge, C0 C1 E1 on
* every edge of their phase, the byte register on clkb's rising edge (q6 = d2, q7 = d3 straight from the
* inputs), clkb = ck90 / 2, clkw = clkb / 2 on clkb's falling edges. q and eq change just after clkb's
* rising edge; the logic samples them on clkb's falling edge.
*
* Inside, levels are normalised to 0..1 (an input is u(v/vdd)); u(z) = (1 + tanh(40 (z - 1/2))) / 2.
* A latch is a capacitor that tracks its input while its enable is high:  l' = u(en) (x - l) / tau_l
* (tau_l = 2 ps), with a 1 Gohm leak to 0 so that a closed latch has a defined operating point: the
* twin's dividers start at 0 (the cell's start wherever its operating point leaves them). A flop is a
* master latch (open while ck is low) and a slave (open while ck is high), and q = u(slave) through a
* pole tau_q set per flop to the cell's clock-to-q at tt (benches/capture.sp): capture flops 17 ps,
* en180 16 ps, clkb 26.5 ps after ck90, clkw 29 ps after clkb's fall, q and eq 27 ps after clkb's rise
* (the cell: 20 ps falling, 34 ps rising).
* Poles and leaks are model constants (no rscale/cscale); the outputs drive their loads through 100 ohm.
* No corners, no load dependence; it draws no supply current.

* a latch on normalised nodes: l tracks x while en is high
.subckt dmxb_lat x en l vss
.param taul=2p cm=1f
.func u(z) {0.5*(1 + tanh(40*(z - 0.5)))}
Bl vss l I = u(v(en,vss))*(v(x,vss) - v(l,vss))*{cm/taul}
Cl l vss {cm}
Rleak l vss 1G                                      $ a closed latch's operating point: 0
.ends dmxb_lat

* a flop on normalised nodes: q = d at ck's rising edge, through a pole of tq (0.69 tq of delay)
.subckt dmxb_ff d ck q vss tq=20p
.param cm=1f
.func u(z) {0.5*(1 + tanh(40*(z - 0.5)))}
Bckb ckb vss V = 1 - v(ck,vss)
xm d ckb m vss dmxb_lat
xs m ck s vss dmxb_lat
Bq qs vss V = u(v(s,vss))
Rq qs q {tq/cm}                                     $ clock-to-q pole
Cq q vss {cm}
.ends dmxb_ff

.subckt demux d0 d1 d2 d3 e ck0 ck90 ck180 ck270 q7 q6 q5 q4 q3 q2 q1 q0 eq1 eq0
+ clkb clkw vdd vss
.func u(z) {0.5*(1 + tanh(40*(z - 0.5)))}
* normalised inputs
Bi0 n0 vss V = u(v(d0,vss)/v(vdd,vss))
Bi1 n1 vss V = u(v(d1,vss)/v(vdd,vss))
Bi2 n2 vss V = u(v(d2,vss)/v(vdd,vss))
Bi3 n3 vss V = u(v(d3,vss)/v(vdd,vss))
Bie ne vss V = u(v(e,vss)/v(vdd,vss))
Bc0 c0 vss V = u(v(ck0,vss)/v(vdd,vss))
Bc1 c90 vss V = u(v(ck90,vss)/v(vdd,vss))
Bc2 c180 vss V = u(v(ck180,vss)/v(vdd,vss))
Bc3 c270 vss V = u(v(ck270,vss)/v(vdd,vss))
* clocks: clkb = ck90 / 2, clkw = clkb / 2 on clkb's falling edges, en180 = clkbb retimed on ck0
Bdb db vss V = 1 - v(nb,vss)
xdivb db c90 nb vss dmxb_ff tq=36p
Bbb nbb vss V = 1 - v(nb,vss)
Bdw dw vss V = 1 - v(nw,vss)
xdivw dw nbb nw vss dmxb_ff tq=40p
xen nbb c0 en180 vss dmxb_ff tq=19p
* first nibble, held through the byte
Bm0 x0 vss V = v(en180,vss)*v(n0,vss) + (1 - v(en180,vss))*v(h0,vss)
xh0 x0 c180 h0 vss dmxb_ff tq=21p
Bm1 x1 vss V = v(nb,vss)*v(n1,vss) + (1 - v(nb,vss))*v(h1,vss)
xh1 x1 c270 h1 vss dmxb_ff tq=21p
Bm2 x2 vss V = v(nb,vss)*v(n2,vss) + (1 - v(nb,vss))*v(h2,vss)
xh2 x2 c0 h2 vss dmxb_ff tq=21p
xh3 n3 nbb h3 vss dmxb_ff tq=21p
* b4, b5 and the error bits
xc0 n0 c180 k0 vss dmxb_ff tq=21p
xc1 n1 c270 k1 vss dmxb_ff tq=21p
Bme xe vss V = v(en180,vss)*v(ne,vss) + (1 - v(en180,vss))*v(e0,vss)
xe0 xe c180 e0 vss dmxb_ff tq=21p
xe1 ne c180 e1 vss dmxb_ff tq=21p
* byte register on clkb's rising edge
xq0 h0 nb r0 vss dmxb_ff tq=38p
xq1 h1 nb r1 vss dmxb_ff tq=38p
xq2 h2 nb r2 vss dmxb_ff tq=38p
xq3 h3 nb r3 vss dmxb_ff tq=38p
xq4 k0 nb r4 vss dmxb_ff tq=38p
xq5 k1 nb r5 vss dmxb_ff tq=38p
xq6 n2 nb r6 vss dmxb_ff tq=38p
xq7 n3 nb r7 vss dmxb_ff tq=38p
xr0 e0 nb re0 vss dmxb_ff tq=38p
xr1 e1 nb re1 vss dmxb_ff tq=38p
* outputs: vdd times the normalised level, through 100 ohm (the twin's output resistance)
Bo0 o0 vss V = v(vdd,vss)*v(r0,vss)
Bo1 o1 vss V = v(vdd,vss)*v(r1,vss)
Bo2 o2 vss V = v(vdd,vss)*v(r2,vss)
Bo3 o3 vss V = v(vdd,vss)*v(r3,vss)
Bo4 o4 vss V = v(vdd,vss)*v(r4,vss)
Bo5 o5 vss V = v(vdd,vss)*v(r5,vss)
Bo6 o6 vss V = v(vdd,vss)*v(r6,vss)
Bo7 o7 vss V = v(vdd,vss)*v(r7,vss)
Boe0 oe0 vss V = v(vdd,vss)*v(re0,vss)
Boe1 oe1 vss V = v(vdd,vss)*v(re1,vss)
Bob ob vss V = v(vdd,vss)*v(nb,vss)
Bow ow vss V = v(vdd,vss)*v(nw,vss)
Ro0 o0 q0 100
Ro1 o1 q1 100
Ro2 o2 q2 100
Ro3 o3 q3 100
Ro4 o4 q4 100
Ro5 o5 q5 100
Ro6 o6 q6 100
Ro7 o7 q7 100
Roe0 oe0 eq0 100
Roe1 oe1 eq1 100
Rob ob clkb 100
Row ow clkw 100
.ends demux
