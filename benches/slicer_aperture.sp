Unaroll slicer: the StrongARM's effective sampling instant, by bisection on the time of an input step
* The StrongARM with its output loads (as in benches/slicer_clkq.sp), thp = thn at 5/7 vdd (code 0),
* clocked at 4 GHz with 18 ps edges. In every cycle the differential input is -A except for a pulse of
* +A from ts to ts + W (ts in the local time tl after the clock's 50 % point; a 1 ps edge). If the
* decision is 1 the step came before the sampling instant and ts moves later, else earlier, by S/2^j
* after trial j; acc holds ts (1 V = 1 ns). The flip point of ts is the aperture: the time after clk's
* 50 % rise at which a step of the input counts half. The include aperture_stim.spice (written by
* benches/meas_slicer.py) gives the local-time sawtooth tl, the steps' windows stp, ts's start and the
* measurements; the windows lie where the input is -A whatever ts is.
.include header.spice
.include cells.spice
.include aperture_stim.spice

.param vcm={5/7*vdd} a=5m w=0.08
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 100p 18p 18p 107p 250p)
Bdif dif 0 v = {a}*(tanh((v(tl)-v(acc))/0.0005) - tanh((v(tl)-v(acc)-{w})/0.0005) - 1)
Binp inp 0 v = {vcm} + v(dif)/2
Binn inn 0 v = {vcm} - v(dif)/2
Vthp thp 0 {vcm}
Vthn thn 0 {vcm}

* bisection state: ts on 1 pF, in ns
Cacc acc 0 1p
Bacc 0 acc i = 1p*v(stp)*(v(outp) > {vdd/2} ? 1 : -1)

xsa inp inn clk outp outn thp thn vdd 0 strongarm wire=1
Nlp1 lp outp 0 0 nmos_lvt l=21n nfin=2
Nlp2 lp outp vdd vdd pmos_lvt l=21n nfin=2
Nln1 ln outn 0 0 nmos_lvt l=21n nfin=2
Nln2 ln outn vdd vdd pmos_lvt l=21n nfin=2
Cw_outp outp 0 {0.15f*cscale}
Cw_outn outn 0 {0.15f*cscale}

.tran 1p {tstop} 0 1p
.end
