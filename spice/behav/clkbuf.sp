* clkbuf (behavioural twin of spice/clkbuf.sp, same ports): analog B-sources, the cell's timing at tt.
*
*   m     = u(ckin/vdd), through a pole tau_1                 the first stage's delay
*   ckout = vdd u(m), through a pole tau_2                    the output edge
*   u(z)  = (1 + tanh(40 (z - 1/2))) / 2, a steep smooth step at one half
* tau_2 = 5.9 ps gives the 20-80 % edge 1.39 tau_2 = 8.2 ps and tau_1 = 15.9 ps the 50 % delay
* 0.69 (tau_1 + tau_2) = 15.0 ps of benches/clkbuf.sp at tt (phase 0's loads, round 3). The poles are
* model constants (no rscale/cscale); the output drives its load through 20 ohm, which the 12 fF of
* phase 0's loads turn into a further 0.24 ps. No corners, no load dependence.
.subckt clkbuf ckin ckout vdd vss
.param tau1=15.9p tau2=5.9p cm=1f
.func u(z) {0.5*(1 + tanh(40*(z - 0.5)))}
B1 m1 vss V = u(v(ckin,vss)/v(vdd,vss))
R1 m1 m {tau1/cm}                                   $ first stage pole
C1 m vss {cm}
B2 o2 vss V = u(v(m,vss))
R2 o2 o {tau2/cm}                                   $ output edge
C2 o vss {cm}
Bo oo vss V = v(vdd,vss)*v(o,vss)
Ro oo ckout 20                                      $ output resistance of the twin
.ends clkbuf
