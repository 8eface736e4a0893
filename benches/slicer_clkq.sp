Unaroll slicer: StrongARM clock to SR output, 10 mV and 1 mV inputs, and its supply current
* The StrongARM as a speculative slicer (wire = pair_wire) with its output loads (one mux input and the
* slice's 0.15 fF*pair_wire wire on each output), the clock buffer's 18 ps edges at 4 GHz, thp = thn at
* 5/7 vdd (thrdac's servo holds them there; code 0), the input from ideal sources.
* A second, identical StrongARM (xsk) takes the same input through the summer's output resistance
* (1.2 kohm*rscale a side, spice/summer.sp) for the kickback: sa_kick_mv is the largest differential
* departure of its inputs from the source's over cycles 1..8, sa_kick_cm_mv the common-mode one.
* The input alternates sign every cycle so that both outputs switch both ways every cycle:
*   cycles 0..4  +-10 mV (cycle 0 only sets the latch), cycles 5..8  +-1 mV
* qpK / qnK: clk 50 % of cycle K to outp / outn 50 % (the first crossing after the edge).
* isa: mean current of the StrongARM's own supply over cycles 1..4 (whole cycles).
.include header.spice
.include cells.spice

.param vcm={5/7*vdd} a={10m/2} b={1m/2}
Vdd vdd 0 {vdd}
Vsa vsa 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 100p 18p 18p 107p 250p)
* input: each value is set 60 ps before its cycle's clock edge (edges at 100p + K*250p)
Vd dif 0 pwl(0 {2*a} 290p {2*a} 300p {-2*a} 540p {-2*a} 550p {2*a} 790p {2*a} 800p {-2*a}
+ 1040p {-2*a} 1050p {2*a} 1290p {2*a} 1300p {-2*b} 1540p {-2*b} 1550p {2*b} 1790p {2*b} 1800p {-2*b}
+ 2040p {-2*b} 2050p {2*b})
Binp inp 0 v = {vcm} + v(dif)/2
Binn inn 0 v = {vcm} - v(dif)/2
Vthp thp 0 {vcm}
Vthn thn 0 {vcm}

xsa inp inn clk outp outn thp thn vsa 0 strongarm wire={pair_wire}
* loads: one mux input each (AOI22 dp gate, spice/mux.sp) and the slice's wire
Nlp1 lp outp 0 0 nmos_lvt l=21n nfin=2
Nlp2 lp outp vdd vdd pmos_lvt l=21n nfin=2
Nln1 ln outn 0 0 nmos_lvt l=21n nfin=2
Nln2 ln outn vdd vdd pmos_lvt l=21n nfin=2
Cw_outp outp 0 {0.15f*cscale*pair_wire}
Cw_outn outn 0 {0.15f*cscale*pair_wire}

* kickback: the same slicer behind the summer's load resistance, with its own loads
Rkp inp kp {1.2k*rscale}
Rkn inn kn {1.2k*rscale}
xsk kp kn clk kop kon thp thn vdd 0 strongarm wire={pair_wire}
Nkp1 klp kop 0 0 nmos_lvt l=21n nfin=2
Nkp2 klp kop vdd vdd pmos_lvt l=21n nfin=2
Nkn1 kln kon 0 0 nmos_lvt l=21n nfin=2
Nkn2 kln kon vdd vdd pmos_lvt l=21n nfin=2
Cw_kop kop 0 {0.15f*cscale*pair_wire}
Cw_kon kon 0 {0.15f*cscale*pair_wire}

.tran 1p 2.3n 0 1p
* 10 mV: cycles 1..4 (clk 50 % at 109p + K*250p)
.meas tran tp1 when v(outp)={vdd/2} td=359p
.meas tran tn1 when v(outn)={vdd/2} td=359p
.meas tran tp2 when v(outp)={vdd/2} td=609p
.meas tran tn2 when v(outn)={vdd/2} td=609p
.meas tran tp3 when v(outp)={vdd/2} td=859p
.meas tran tn3 when v(outn)={vdd/2} td=859p
.meas tran tp4 when v(outp)={vdd/2} td=1109p
.meas tran tn4 when v(outn)={vdd/2} td=1109p
* 1 mV: cycles 6..8
.meas tran tp6 when v(outp)={vdd/2} td=1609p
.meas tran tn6 when v(outn)={vdd/2} td=1609p
.meas tran tp7 when v(outp)={vdd/2} td=1859p
.meas tran tn7 when v(outn)={vdd/2} td=1859p
.meas tran tp8 when v(outp)={vdd/2} td=2109p
.meas tran tn8 when v(outn)={vdd/2} td=2109p
.meas tran qp1 param='tp1-359p'
.meas tran qn1 param='tn1-359p'
.meas tran qp2 param='tp2-609p'
.meas tran qn2 param='tn2-609p'
.meas tran qp3 param='tp3-859p'
.meas tran qn3 param='tn3-859p'
.meas tran qp4 param='tp4-1109p'
.meas tran qn4 param='tn4-1109p'
.meas tran qp6 param='tp6-1609p'
.meas tran qn6 param='tn6-1609p'
.meas tran qp7 param='tp7-1859p'
.meas tran qn7 param='tn7-1859p'
.meas tran qp8 param='tp8-2109p'
.meas tran qn8 param='tn8-2109p'
* the decisions (outp 130 ps after each edge): 0 1 0 1 for cycles 1..4, 1 0 1 for cycles 6..8
.meas tran dp1 find v(outp) at=480p
.meas tran dp2 find v(outp) at=730p
.meas tran dp3 find v(outp) at=980p
.meas tran dp4 find v(outp) at=1230p
.meas tran dp6 find v(outp) at=1730p
.meas tran dp7 find v(outp) at=1980p
.meas tran dp8 find v(outp) at=2230p
.meas tran kmax max par('v(kp)-v(kn)-v(dif)') from=350p to=2300p
.meas tran kmin min par('v(kp)-v(kn)-v(dif)') from=350p to=2300p
.meas tran cmax max par('(v(kp)+v(kn))/2-vcm') from=350p to=2300p
.meas tran cmin min par('(v(kp)+v(kn))/2-vcm') from=350p to=2300p
.meas tran sa_kick_mv param='max(kmax,-kmin)*1e3'
.meas tran sa_kick_cm_mv param='max(cmax,-cmin)*1e3'
.meas tran isa avg i(vsa) from=350p to=1350p
.meas tran sa_idd_ua param='-isa*1e6'
.end
