* thrdac (behavioural twin of spice/thrdac.sp, same ports): a linear sign-magnitude voltage DAC.
*
*   open circuit: a = 5/7 vdd + code * Uo/2, b = 5/7 vdd - code * Uo/2, Uo = 2.1065e-3 * vdd;
*   a -> thp and b -> thn for s = 0, swapped for s = 1
*
* Each level sits behind the transistor DAC's output resistance (its 9 kohm x rscale network and its
* 0.45 kohm switch) with 40 fF on thp and thn, so a StrongARM's kickback moves them alike and trimdac's
* network on the same nodes (76 kohm) takes its 10.8 % of the step, leaving U = 1.879e-3 * vdd as in the
* transistor pair. No offset, no leakage, no drive current from the code inputs. iref is sunk by
* 10 kohm, as in the transistor DAC. Codes read as 1 above vdd/2.
.subckt thrdac s b7 b6 b5 b4 b3 b2 b1 b0 iref thp thn vdd vss
.param uo=2.1065e-3
Rir iref vss {10k*rscale}
Bcode code vss v = 128*(v(b7,vss) > v(vdd,vss)/2) + 64*(v(b6,vss) > v(vdd,vss)/2)
+ + 32*(v(b5,vss) > v(vdd,vss)/2) + 16*(v(b4,vss) > v(vdd,vss)/2) + 8*(v(b3,vss) > v(vdd,vss)/2)
+ + 4*(v(b2,vss) > v(vdd,vss)/2) + 2*(v(b1,vss) > v(vdd,vss)/2) + (v(b0,vss) > v(vdd,vss)/2)
Bdv dv vss v = (v(s,vss) > v(vdd,vss)/2 ? -1 : 1) * v(code,vss) * uo * v(vdd,vss)
Bp tp vss v = 5/7*v(vdd,vss) + v(dv,vss)/2
Bn tn vss v = 5/7*v(vdd,vss) - v(dv,vss)/2
Rp tp thp {9k*rscale+0.45k}
Rn tn thn {9k*rscale+0.45k}
Cp thp vss {40f*cscale}
Cn thn vss {40f*cscale}
.ends thrdac
