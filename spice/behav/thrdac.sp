* thrdac (behavioural twin of spice/thrdac.sp, same ports): a linear sign-magnitude DAC.
*
*   thp - thn = +-(code * U), + for s = 0, code = b7..b0; common mode 5/7 vdd (the summer's, as the
*   transistor DAC's servo holds it); U = 1.315 mV * vdd / 0.7 V (the transistor DAC's step at tt, from
*   its 2/7 vdd common-mode drop: 1.21 to 1.36 mV over the corners)
*
* The levels sit behind the transistor DAC's output impedance (9 kohm || 200 kohm, 40 fF each), so a
* StrongARM's kickback moves them alike. iref is sunk by a 12.5 kohm resistor (0.25 V at 20 uA, the
* transistor DAC's diode). Codes read as 1 above vdd/2.
.subckt thrdac s b7 b6 b5 b4 b3 b2 b1 b0 iref thp thn vdd vss
.param ustep=1.315m
Rir iref vss {12.5k*rscale}
Bcode code vss v = 128*(v(b7,vss) > v(vdd,vss)/2) + 64*(v(b6,vss) > v(vdd,vss)/2)
+ + 32*(v(b5,vss) > v(vdd,vss)/2) + 16*(v(b4,vss) > v(vdd,vss)/2) + 8*(v(b3,vss) > v(vdd,vss)/2)
+ + 4*(v(b2,vss) > v(vdd,vss)/2) + 2*(v(b1,vss) > v(vdd,vss)/2) + (v(b0,vss) > v(vdd,vss)/2)
Bdv dv vss v = (v(s,vss) > v(vdd,vss)/2 ? -1 : 1) * v(code,vss) * ustep * v(vdd,vss) / 0.7
Bp tp vss v = 5/7*v(vdd,vss) + v(dv,vss)/2
Bn tn vss v = 5/7*v(vdd,vss) - v(dv,vss)/2
Rp tp thp {8.6k*rscale}
Rn tn thn {8.6k*rscale}
Cp thp vss {40f*cscale}
Cn thn vss {40f*cscale}
.ends thrdac
