* trimdac (behavioural twin of spice/trimdac.sp, same ports): a linear sign-magnitude voltage DAC.
*
*   open circuit: 5/7 vdd +- code * Uto/2 on thp and thn (+ on thp for s = 0), Uto = 8.2685e-3 * vdd,
*   behind the transistor DAC's 76 kohm x rscale network and 1.8 kohm switch
*
* On the threshold nodes it sits in parallel with thrdac's 9.45 kohm and so moves them by 10.8 % of its
* open-circuit step: Ut = 0.893e-3 * vdd a code (k*Ut = 0.95 mV at the slicer input at tt). The
* transistor DAC's +-0.45 mV of common-mode ripple over b1 b0 is left out. iref is sunk by 10 kohm.
* Codes read as 1 above vdd/2.
.subckt trimdac s b5 b4 b3 b2 b1 b0 iref thp thn vdd vss
.param uto=8.2685e-3
Rir iref vss {10k*rscale}
Bcode code vss v = (v(s,vss) > v(vdd,vss)/2 ? -1 : 1) * (32*(v(b5,vss) > v(vdd,vss)/2)
+ + 16*(v(b4,vss) > v(vdd,vss)/2) + 8*(v(b3,vss) > v(vdd,vss)/2) + 4*(v(b2,vss) > v(vdd,vss)/2)
+ + 2*(v(b1,vss) > v(vdd,vss)/2) + (v(b0,vss) > v(vdd,vss)/2))
Bp tp vss v = 5/7*v(vdd,vss) + v(code,vss) * uto * v(vdd,vss) / 2
Bn tn vss v = 5/7*v(vdd,vss) - v(code,vss) * uto * v(vdd,vss) / 2
Rp tp thp {76k*rscale+1.8k}
Rn tn thn {76k*rscale+1.8k}
.ends trimdac
