* mux (behavioural twin of spice/mux.sp, same ports): analog B-sources, the cell's delays at tt.
*
*   d = frc ? (fsel ? dp : dn) : (sel ? dp : dn), transparent while clk is high, holding while clk is low
*
* Inside, logic levels are normalised to 0..1: a(v) = v/vdd through a steep smooth step u() at one half,
*   u(z) = (1 + tanh(40 (z - 1/2))) / 2.
*   s  = u(frc) u(fsel) + (1 - u(frc)) u(sel)
*   x  = s u(dp) + (1 - s) u(dn), through a pole (tau_x)             the mux
*   l' = u(clk) (x - l) / tau_l                                     the latch: it tracks x while clk is
*                                                                   high and holds l while clk is low
*   d  = vdd u(l), through a pole (tau_o); db = vdd (1 - u(l)), through a slower pole (tau_b)
* Constants (tt, pair_wire = 1, benches/mux.sp): tau_x = 14 ps, tau_l = 2 ps, tau_o = 10 ps, tau_b = 17 ps
* give sel -> d and data -> d 19 ps (the cell: 20 and 18), clk -> d 8.5 ps and db 5 ps behind d.
* The poles' resistors and capacitors are model constants, not on-die parts (no rscale/cscale); the
* outputs drive their loads through 100 ohm. No corners, no load dependence; wire is accepted, unused.
.subckt mux dp dn sel frc fsel clk d db vdd vss wire=1
.param taux=14p taul=2p tauo=10p taub=17p cm=1f
.func u(z) {0.5*(1 + tanh(40*(z - 0.5)))}
Bx xs vss V = (u(v(frc,vss)/v(vdd,vss))*u(v(fsel,vss)/v(vdd,vss))
+ + (1 - u(v(frc,vss)/v(vdd,vss)))*u(v(sel,vss)/v(vdd,vss)))*u(v(dp,vss)/v(vdd,vss))
+ + (1 - u(v(frc,vss)/v(vdd,vss))*u(v(fsel,vss)/v(vdd,vss))
+ - (1 - u(v(frc,vss)/v(vdd,vss)))*u(v(sel,vss)/v(vdd,vss)))*u(v(dn,vss)/v(vdd,vss))
Rx xs x {taux/cm}                                   $ mux pole
Cx x vss {cm}
Bl vss l I = u(v(clk,vss)/v(vdd,vss))*(v(x,vss) - v(l,vss))*{cm/taul}   $ latch: tracks while clk is high
Cl l vss {cm}
Bo os vss V = u(v(l,vss))
Ro os o {tauo/cm}                                   $ output pole of d
Co o vss {cm}
Bob obs vss V = 1 - u(v(l,vss))
Rob obs ob {taub/cm}                                $ output pole of db
Cob ob vss {cm}
Bd dd vss V = v(vdd,vss)*v(o,vss)
Bdb ddb vss V = v(vdd,vss)*v(ob,vss)
Rd dd d 100                                         $ output resistance of the twin
Rdb ddb db 100
.ends mux
