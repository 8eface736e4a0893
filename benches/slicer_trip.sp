Unaroll slicer: StrongARM trip points at the threshold DAC's levels, by bisection, one clock cycle a trial
* The StrongARM (wire=1) with its SR load (a mux input and wires, as in the slice), clocked at 4 GHz with
* the clock buffer's 18 ps edges. Its threshold nodes are driven as the DACs drive them: the DACs' DC
* level (benches/slicer_dac.sp) behind their output impedance (thrdac's 9 kohm x rscale network and
* its 0.45 kohm switch in parallel with trimdac's 76 kohm x rscale and 1.8 kohm: 8.4 kohm at x1; both
* DACs are linear resistor networks, so this Thevenin form is exact up to the switches' bias dependence)
* and thrdac's 40 fF (x cscale) plus the slice's wire, so the StrongARM's kickback moves them as it does
* in the lane.
*
* The input is a DC differential x = v(acc) around the summer's output common mode (5/7 vdd). Each
* segment of the run is one measured point: the include trip_stim.spice (written by benches/
* meas_slicer.py) sets thp/thn's levels, the bisection's start (vg, put on acc in the window after the
* previous segment's last trial, when the level sources also settle) and its steps (stp: S/2^j in the
* window 140 to 220 ps after trial j's clock edge, down if outp = 1, up if outp = 0; the SR latch holds
* the decision there). The last trial of a segment leaves acc and its decision to the .meas lines; the
* script finishes the last halving. Every decision is a fresh cycle of the real clocked circuit.
.include header.spice
.include cells.spice
.include trip_stim.spice

.param vcm={5/7*vdd} rth={(9k*rscale+0.45k)*(76k*rscale+1.8k)/(85k*rscale+2.25k)} cth={40.15f*cscale}
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 100p 18p 18p 107p 250p)

* differential input around the summer's common mode
Binp inp 0 v = {vcm} + v(acc)/2
Binn inn 0 v = {vcm} - v(acc)/2

* bisection state: acc on 1 pF; steps in the windows, reset to vg between segments (5 ps time constant)
Cacc acc 0 1p
Bacc 0 acc i = 1p*v(stp)*(v(outp) > {vdd/2} ? -1 : 1) + 0.2*(v(vg)-v(acc))*v(rst)

* threshold nodes: the DAC's level behind its output impedance; shorted to the level while rst settles it
Bthp vtp thp i = (v(vtp)-v(thp))*(1/{rth} + 0.2*v(rst))
Bthn vtn thn i = (v(vtn)-v(thn))*(1/{rth} + 0.2*v(rst))
Cthp thp 0 {cth}
Cthn thn 0 {cth}

xsa inp inn clk outp outn thp thn vdd 0 strongarm wire=1
* load on each output: one mux input (AOI22 dp gate, spice/mux.sp: nmos_lvt 2 + pmos_lvt 2) and the
* slice's wire
Nlp1 lp outp 0 0 nmos_lvt l=21n nfin=2
Nlp2 lp outp vdd vdd pmos_lvt l=21n nfin=2
Nln1 ln outn 0 0 nmos_lvt l=21n nfin=2
Nln2 ln outn vdd vdd pmos_lvt l=21n nfin=2
Cw_outp outp 0 {0.15f*cscale}
Cw_outn outn 0 {0.15f*cscale}

* 1 ps steps: within 0.3 mV of 0.5 ps steps at ff_cold (2 ps steps erred by up to 5 mV; doc/notes/slicer.md)
.tran 1p {tstop} 0 1p
.end
