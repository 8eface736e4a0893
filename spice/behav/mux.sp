* mux (behavioural twin of spice/mux.sp, same ports): analog B-sources, the cell's delays at tt.
*
*   d = frc ? (fsel ? dp : dn) : (sel ? dp : dn), transparent while clk is high, holding while clk is low
*
* Inside, logic levels are normalised to 0..1: a(v) = v/vdd through a steep smooth step u() at one half,
*   u(z) = (1 + tanh(40 (z - 1/2))) / 2.
*   s  = u(frc) u(fsel) + (1 - u(frc)) u(sel), through a pole (tau_s)    the sel pass gate
*   x  = u(s) u(dp) + (1 - u(s)) u(dn), through a pole (tau_x)           the mux gate
*   l' = u(clk) (u(x) - l) / tau_l                                     the latch: it tracks x while clk is
*                                                                      high and holds l while clk is low
*   d  = vdd u(l), through a pole (tau_o)                              the clocked driver
*   db = vdd (1 - u(d)), through a pole (tau_b)                        db's inverter, one behind d
* Each stage switches at one half, so the delays add: clk -> d = 0.69 (tau_l + tau_o), data -> d adds
* 0.69 tau_x, sel -> d 0.69 (tau_s + tau_x), and db 0.69 tau_b after d.
* Constants (tt, pair_wire = 1, benches/mux.sp with its real sources; the cell's figures in
* doc/notes/digital.md, round 3):
*   tau_l = 2 ps, tau_o = 6.6 ps   clk -> d 6.4 ps (the cell: 6.35)
*   tau_x = 30.7 ps                data -> d 27.6 ps (the cell: 27.6)
*   tau_s = 3.0 ps                 sel -> d 29.7 ps (the cell: 29.7)
*   tau_b = 12 ps                  db 8.3 ps behind d (the cell: clk -> db 14.6, data -> db 35.1,
*                                  sel -> db 37.3 ps)
* (the bench's figures are 0.3 to 0.5 ps over 0.69 times the sums: u's finite slope, and the 100 ohm
* outputs into their loads).
* The poles' resistors and capacitors are model constants, not on-die parts (no rscale/cscale); the
* outputs drive their loads through 100 ohm. No corners, no load dependence; wire is accepted, unused.
.subckt mux dp dn sel frc fsel clk d db vdd vss wire=1
.param taus=3.0p taux=30.7p taul=2p tauo=6.6p taub=12p cm=1f
.func u(z) {0.5*(1 + tanh(40*(z - 0.5)))}
Bs ss vss V = u(v(frc,vss)/v(vdd,vss))*u(v(fsel,vss)/v(vdd,vss))
+ + (1 - u(v(frc,vss)/v(vdd,vss)))*u(v(sel,vss)/v(vdd,vss))    $ s = frc ? fsel : sel
Rs ss s {taus/cm}                                   $ sel pass gate pole
Cs s vss {cm}                                       $ s, normalised
Bx xs vss V = u(v(s,vss))*u(v(dp,vss)/v(vdd,vss)) + (1 - u(v(s,vss)))*u(v(dn,vss)/v(vdd,vss))   $ s ? dp : dn
Rx xs x {taux/cm}                                   $ mux gate pole
Cx x vss {cm}                                       $ x, normalised
Bl vss l I = u(v(clk,vss)/v(vdd,vss))*(u(v(x,vss)) - v(l,vss))*{cm/taul}   $ latch: tracks while clk is high
Cl l vss {cm}                                       $ the latch's level
Rleak l vss 1G                                      $ a closed latch's operating point: 0
Bo os vss V = u(v(l,vss))                           $ d switches at l = 1/2
Ro os o {tauo/cm}                                   $ output pole of d
Co o vss {cm}                                       $ d, normalised
Bob obs vss V = 1 - u(v(o,vss))                     $ db switches at d = 1/2
Rob obs ob {taub/cm}                                $ db's inverter, on d
Cob ob vss {cm}                                     $ db, normalised
Bd dd vss V = v(vdd,vss)*v(o,vss)                   $ d at the supply
Bdb ddb vss V = v(vdd,vss)*v(ob,vss)                $ db at the supply
Rd dd d 100                                         $ output resistance of the twin
Rdb ddb db 100                                      $ output resistance of the twin
.ends mux
