* thrdac_network (behavioural twin of spice/thrdac_network.sp, same ports): a linear sign-magnitude
* voltage DAC on the rails of thrdac_buffers.
*
*   code = sum of 2^j over the rails p_j above vdd/2 (o_j is taken and not read)
*   open circuit: a = 5/7 vdd + code * Uo/2, b = 5/7 vdd - code * Uo/2, Uo = 2.1065e-3 * vdd;
*   a -> thp and b -> thn for s = 0, swapped for s = 1
*
* Each level sits behind the transistor network's output resistance (its 9 kohm x rscale network and its
* 0.45 kohm switch) with 40 fF on thp and thn, so a StrongARM's kickback moves them alike and trimdac's
* network on the same nodes (76 kohm) takes its 10.8 % of the step, leaving U = 1.879e-3 * vdd as in the
* transistor pair. No offset, no leakage, no current from the rails.
.subckt thrdac_network s o7 o6 o5 o4 o3 o2 o1 o0 p7 p6 p5 p4 p3 p2 p1 p0 thp thn vdd vss
.param uo=2.1065e-3
Bcode code vss v = 128*(v(p7,vss) > v(vdd,vss)/2) + 64*(v(p6,vss) > v(vdd,vss)/2)
+ + 32*(v(p5,vss) > v(vdd,vss)/2) + 16*(v(p4,vss) > v(vdd,vss)/2) + 8*(v(p3,vss) > v(vdd,vss)/2)
+ + 4*(v(p2,vss) > v(vdd,vss)/2) + 2*(v(p1,vss) > v(vdd,vss)/2) + (v(p0,vss) > v(vdd,vss)/2)
Bdv dv vss v = (v(s,vss) > v(vdd,vss)/2 ? -1 : 1) * v(code,vss) * uo * v(vdd,vss)
Bp tp vss v = 5/7*v(vdd,vss) + v(dv,vss)/2
Bn tn vss v = 5/7*v(vdd,vss) - v(dv,vss)/2
Rp tp thp {9k*rscale+0.45k}
Rn tn thn {9k*rscale+0.45k}
Cp thp vss {40f*cscale}
Cn thn vss {40f*cscale}
.ends thrdac_network
