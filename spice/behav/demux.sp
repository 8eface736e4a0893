* demux (behavioural twin of spice/demux.sp, same ports): analog B-sources, the cell's timing at tt.
*
* The same edge plan as the cell, instance for instance (see spice/demux.sp): clkb = ck90 / 2 (xdivb),
* clkw = clkb / 2 toggling on clkb's falling edges (xdivw, clocked by clkbb); C0 and E1 take d0 and e on
* every ck180 edge, C1 d1 on every ck270 edge; on clkb's falling edge H0..H3 and E0 take C0, C1, d2, d3
* and E1 and hold them for the byte; on clkb's rising edge flops take q4 = C0, q5 = C1, q6 = d2, q7 = d3,
* eq1 = E1, and q0..q3, eq0 are latches on H0..H3 and E0, open while clkb is high. q and eq change just
* after clkb's rising edge; the logic samples them on clkb's falling edge.
*
* The cell's two storage cells are redefined here with their ports, so that the benches that stand
* dmx_ff or dmx_lat for demux pins (benches/flop.sp, clkbuf.sp, mux.sp) run on the twin too; their size
* parameters are accepted and unused. Inside, levels are normalised to 0..1 (an input is u(v/vdd)),
*   u(z) = (1 + tanh(40 (z - 1/2))) / 2,  a steep smooth step at one half.
* Latch (dmx_lat): the pass gate conducts while g is high or gb is low (either device on), and the
* stored level l tracks the input while it does:  l' = open (u(d) - l) / tau_l;  x = u(l) through a
* pole tau_x (the written node); y = 1 - u(x) through a pole tau_y (the latch's inverter). Each stage
* switches at one half, so the delays add: open -> x is 0.69 (tau_l + tau_x), open -> y 0.69 (tau_l +
* tau_x + tau_y). A 1 Gohm leak gives a closed latch an operating point (l = 0): the twin's dividers start
* at 0 (the cell's start wherever its operating point leaves them).
* Flop (dmx_ff): a master latch (open while ck is low) and a slave (open while ck is high), as in the cell.
* On the byte clock (ck and ckb are clkb and clkbb, either way round) a pass gate opens with the earlier
* of its two clocks and closes with the later: clkbb's lag widens the hold, as in the cell.
* Constants, with the twin's figures at tt on benches/flop.sp and benches/capture.sp against the cell's
* (doc/notes/digital.md); ways: on a phase, on clkb's rising edge, on its falling edge:
*   tau_l = 8 ps     hold -4.8, 2.2 and 2.2 ps (the cell: -5.5, 3.6, 2.2): -0.69 tau_l, and on clkb
*                    clkbb's lag on top
*   tau_x = 12 ps    an output latch's q 14.0 ps after clkb rises
*   tau_y = 13 ps    flop clock to q 0.69 (8 + 12 + 13) = 23 ps in every way (the cell: 22.9, 27.4,
*                    25.8), setup 21.3 ps (18.5, 17.1, 15.0); clkb 22.8 ps after ck90 (20.8 to 24.3),
*                    the byte register's q 23.0 ps after clkb rises (q and eq: 15.0 to 30.8), clkw 23.0 ps
*                    after clkb falls (29 to 31)
*   tau_i = 10.5 ps  clkbb = !clkb and clkwb = !clkw, 7.3 ps behind (the cell's clkbb: 7.0 to 7.6)
* Edges: a flop's q (clkb among them) rises in 18 ps from 20 to 80 % (the cell's clkb: 10.4 to 12.2 ps);
* every input is read at vdd/2, so only the crossings count.
* Poles and leaks are model constants (no rscale/cscale); every output drives its load through 100 ohm.
* No corners, no load dependence; it draws no supply current.

* Latch: transparent while g is high or gb is low; x = d, y = !d
.subckt dmx_lat d g gb x y vdd vss wyn=1 wyp=2 wg=2
.param taul=8p taux=12p tauy=13p cm=1f
.func u(z) {0.5*(1 + tanh(40*(z - 0.5)))}
Bl vss l I = (1 - (1 - u(v(g,vss)/v(vdd,vss)))*u(v(gb,vss)/v(vdd,vss)))*
+ (u(v(d,vss)/v(vdd,vss)) - v(l,vss))*{cm/taul}    $ pass gate: l tracks d while either device is on
Cl l vss {cm}                                       $ the stored level
Rleak l vss 1G                                      $ a closed latch's operating point: 0
Bx xs vss V = u(v(l,vss))                           $ x switches at l = 1/2
Rx xs xn {taux/cm}                                  $ the written node's pole
Cx xn vss {cm}                                      $ x, normalised
By ys vss V = 1 - u(v(xn,vss))                      $ y switches at x = 1/2
Ry ys yn {tauy/cm}                                  $ the inverter y = !x
Cy yn vss {cm}                                      $ y, normalised
Bxo xo vss V = v(vdd,vss)*v(xn,vss)                 $ x at the supply
Rxo xo x 100                                        $ output resistance of the twin
Byo yo vss V = v(vdd,vss)*v(yn,vss)                 $ y at the supply
Ryo yo y 100                                        $ output resistance of the twin
.ends dmx_lat

* Flop: q = d at ck's rising edge; ckb = !ck. Master open while ck is low, slave while ck is high.
.subckt dmx_ff d ck ckb q vdd vss wqn=1 wqp=2 wmn=1 wmp=2 wgm=2
xm d ckb ck m mb vdd vss dmx_lat                    $ master: mb = !d
xs mb ck ckb s q vdd vss dmx_lat                    $ slave: q = !mb = d
.ends dmx_ff

.subckt demux d0 d1 d2 d3 e ck0 ck90 ck180 ck270 q7 q6 q5 q4 q3 q2 q1 q0 eq1 eq0
+ clkb clkw vdd vss
.param taui=10.5p cm=1f
.func u(z) {0.5*(1 + tanh(40*(z - 0.5)))}

* byte clock: clkb toggles on every ck90 rising edge (d = clkbb)
xdivb clkbb ck90 ck270 clkb vdd vss dmx_ff          $ divider: q = clkb, d = clkbb
Bbb bbs vss V = 1 - u(v(clkb,vss)/v(vdd,vss))       $ clkbb switches at clkb = vdd/2
Rbb bbs bbn {taui/cm}                               $ clkbb = !clkb, one inverter behind
Cbb bbn vss {cm}                                    $ clkbb, normalised
Bbbo bbo vss V = v(vdd,vss)*v(bbn,vss)              $ clkbb at the supply
Rbbo bbo clkbb 100                                  $ output resistance of the twin
* word clock: clkw toggles on every falling edge of clkb (a rising edge of clkbb)
xdivw clkwb clkbb clkb clkw vdd vss dmx_ff          $ divider on clkbb: q = clkw, d = clkwb
Bwb wbs vss V = 1 - u(v(clkw,vss)/v(vdd,vss))       $ clkwb switches at clkw = vdd/2
Rwb wbs wbn {taui/cm}                               $ clkwb = !clkw, the divider's d
Cwb wbn vss {cm}                                    $ clkwb, normalised
Bwbo wbo vss V = v(vdd,vss)*v(wbn,vss)              $ clkwb at the supply
Rwbo wbo clkwb 100                                  $ output resistance of the twin

* b0, b4 and their error bits on every ck180 edge, b1 and b5 on every ck270 edge
xc0 d0 ck180 ck0 c0 vdd vss dmx_ff                  $ C0: d0 on ck180
xc1 d1 ck270 ck90 c1 vdd vss dmx_ff                 $ C1: d1 on ck270
xe1 e ck180 ck0 e1 vdd vss dmx_ff                   $ E1: e on ck180

* first nibble and e(b0), on clkb's falling edge, held for the byte
xh0 c0 clkbb clkb h0 vdd vss dmx_ff                 $ H0 = C0 (b0)
xh1 c1 clkbb clkb h1 vdd vss dmx_ff                 $ H1 = C1 (b1)
xh2 d2 clkbb clkb h2 vdd vss dmx_ff                 $ H2 = d2 (b2)
xh3 d3 clkbb clkb h3 vdd vss dmx_ff                 $ H3 = d3 (b3)
xe0 e1 clkbb clkb e0 vdd vss dmx_ff                 $ E0 = E1 (e(b0))

* byte register: flops for b4..b7 and e(b4); output latches, open while clkb is high, for b0..b3 and
* e(b0) (the port is the latch's x)
xq4 c0 clkb clkbb q4 vdd vss dmx_ff                 $ q4 = C0 (b4)
xq5 c1 clkb clkbb q5 vdd vss dmx_ff                 $ q5 = C1 (b5)
xq6 d2 clkb clkbb q6 vdd vss dmx_ff                 $ q6 = d2 (b6)
xq7 d3 clkb clkbb q7 vdd vss dmx_ff                 $ q7 = d3 (b7)
xeq1 e1 clkb clkbb eq1 vdd vss dmx_ff               $ eq1 = E1 (e(b4))
xq0 h0 clkb clkbb q0 q0b vdd vss dmx_lat            $ q0 = H0, open while clkb is high
xq1 h1 clkb clkbb q1 q1b vdd vss dmx_lat            $ q1 = H1
xq2 h2 clkb clkbb q2 q2b vdd vss dmx_lat            $ q2 = H2
xq3 h3 clkb clkbb q3 q3b vdd vss dmx_lat            $ q3 = H3
xeq0 e0 clkb clkbb eq0 eq0b vdd vss dmx_lat         $ eq0 = E0
.ends demux
