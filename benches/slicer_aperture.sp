Unaroll slicer: the StrongARM's effective sampling instant, by bisection on the time of an input step
* The StrongARM with its load and clock as in benches/slicer_trip.sp (the mux-latch's input stage on outp; the
* clock buffer loaded as phase 0 is, from the bench's clock driver), thresholds at code 0 (5/7 vdd) behind the
* DACs' output impedance, input behind the summer's output (1.2 kohm*rscale and 2 fF a side, summer 0's
* wire). In every cycle the differential source is -A except for a pulse of +A from ts to ts + W (ts in
* the local time tl after the ideal clock's 50 % point; a 1 ps edge). If the decision is 1 the step came
* before the sampling instant and ts moves later, else earlier, by S/2^j after trial j; acc holds ts
* (1 V = 1 ns). The aperture is read in the last trial at the StrongARM's own pins: the time from its
* clock's 50 % rise to the zero crossing of the step at its inputs (tck, tpin), so the clock path's and
* the summer's delays do not enter it. The include aperture_stim.spice (written by benches/
* meas_slicer.py) gives the local-time sawtooth tl, the steps' windows stp, ts's start and the
* measurements; the windows lie where the input is -A whatever ts is.
.include header.spice
.include cells.spice
.include levels.spice
.include aperture_stim.spice

.param vcm={5/7*vdd} a=5m w=0.05 rth={(9k*rscale+0.45k)*(76k*rscale+1.8k)/(85k*rscale+2.25k)}
Vdd vdd 0 {vdd}
Vck vck 0 {vdd}
Vg g 0 pulse(0 {vdd} 104p 10p 10p 115p 250p)
xcd g ckin vck 0 clkdrv
xcb ckin clk vdd 0 clkbuf
Cw_clk clk 0 {1f*cscale}
Cl_clk clk 0 7.6f

Bdif dif 0 v = {a}*(tanh((v(tl)-v(acc))/0.0005) - tanh((v(tl)-v(acc)-{w})/0.0005) - 1)
Binp srcp 0 v = {vcm} + v(dif)/2
Binn srcn 0 v = {vcm} - v(dif)/2
Rsp srcp inp {1.2k*rscale}
Rsn srcn inn {1.2k*rscale}
Csp inp 0 2f
Csn inn 0 2f
Cw_inp inp 0 {1.15f*cscale}
Cw_inn inn 0 {1.15f*cscale}
* the differential at the pins, for the measurement only
Bpin pin 0 v = v(inp) - v(inn)

Vth th 0 {vcm}
Rthp th thp {rth}
Rthn th thn {rth}
Cthp thp 0 {40.15f*cscale}
Cthn thn 0 {40.15f*cscale}

* bisection state: ts on 1 pF, in ns
Cacc acc 0 1p
Bacc 0 acc i = 1p*v(stp)*(v(outp) > {vdd/2} ? 1 : -1)

xsa inp inn clk outp outn thp thn vdd 0 strongarm wire=1
Nlpn dpb outp 0 0 nmos_slvt l=21n nfin=5 asej=4.455e-15 adej=4.455e-15 psej=3.3e-07 pdej=3.3e-07
Nlpp dpb outp vdd vdd pmos_slvt l=21n nfin=5 asej=4.455e-15 adej=4.455e-15 psej=3.3e-07 pdej=3.3e-07
Cl_dpb dpb 0 {0.5f+0.15f*cscale}
Cw_outp outp 0 {0.15f*cscale}
Cw_outn outn 0 {0.15f*cscale}

.option noopiter
.tran 1p {tstop} 0 1p
.end
