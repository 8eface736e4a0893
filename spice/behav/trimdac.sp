* trimdac (behavioural twin of spice/trimdac.sp, same ports): a linear sign-magnitude current DAC.
*
* Sinks code * It from thn and sources it into thp (s = 0; swapped for s = 1), so thp - thn rises by
* 2 * code * It * R on thrdac's load R (8.6 kohm * rscale): It = 39 nA, 0.67 mV a code at R x1, which
* the StrongARM's k = 1.52 makes 1.02 mV at its input (the transistor trim: 0.82 to 1.22 mV over the
* corners). The common mode does not move (the transistor DAC's constant share of it is held by
* thrdac's servo). iref is sunk by a 12.5 kohm resistor. Codes read as 1 above vdd/2.
.subckt trimdac s b5 b4 b3 b2 b1 b0 iref thp thn vdd vss
.param iunit=39n
Rir iref vss {12.5k*rscale}
Bcode code vss v = (v(s,vss) > v(vdd,vss)/2 ? -1 : 1) * (32*(v(b5,vss) > v(vdd,vss)/2)
+ + 16*(v(b4,vss) > v(vdd,vss)/2) + 8*(v(b3,vss) > v(vdd,vss)/2) + 4*(v(b2,vss) > v(vdd,vss)/2)
+ + 2*(v(b1,vss) > v(vdd,vss)/2) + (v(b0,vss) > v(vdd,vss)/2))
Bsn thn vss i = v(code,vss) * iunit
Bsp vss thp i = v(code,vss) * iunit
.ends trimdac
