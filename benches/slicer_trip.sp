Unaroll slicer: StrongARM trip points at the threshold DAC's levels, by bisection, one clock cycle a trial
* The StrongARM (wire=1) with its load, the mux-latch's input stage on outp (its dp) and the slice's wires,
* clocked at 4 GHz by the clock buffer from the bench's clock driver (benches/driver.sp), the buffer loaded as
* phase 0 is: 1 fF*cscale of wire, this StrongARM, and as their charge the other two StrongARMs' clock pins,
* the mux's and two demux flop pins (7.6 fF at tt). The input reaches the StrongARM as the summer's output
* does: behind 1.2 kohm*rscale and 2 fF a side, with summer 0's 1.15 fF*cscale of wire.
* Its threshold nodes are driven as the DACs drive them: the DACs' DC level (benches/slicer_dac.sp,
* errslice_dac.sp) behind their output impedance (the threshold network's 9 kohm x rscale and its 0.45
* kohm switch in parallel with trimdac's 76 kohm x rscale and 1.8 kohm: 8.4 kohm at x1; both are linear
* resistor networks on stiff code rails, so this Thevenin form is exact up to the switches' bias
* dependence) and the network's 40 fF (x cscale) plus the slice's wire, so the StrongARM's kickback moves
* them as it does in the lane.
*
* The input is a DC differential x = v(acc) around the summer's output common mode (5/7 vdd). Each
* segment of the run is one measured point: the include trip_stim.spice (written by benches/
* meas_slicer.py) sets thp/thn's levels, the bisection's start (vg, put on acc in the window after the
* previous segment's last trial, when the level sources also settle) and its steps (stp: S/2^j in the
* window 140 to 220 ps after trial j's ideal clock edge, down if outp = 1, up if outp = 0; the SR latch
* holds the decision there). The last trial of a segment leaves acc and its decision to the .meas lines;
* the script finishes the last halving. Every decision is a fresh cycle of the real clocked circuit.
.include header.spice
.include cells.spice
.include levels.spice
.include trip_stim.spice

.param vcm={5/7*vdd} rth={(9k*rscale+0.45k)*(76k*rscale+1.8k)/(85k*rscale+2.25k)} cth={40.15f*cscale}
Vdd vdd 0 {vdd}
* the clock: an ideal 4 GHz waveform (50 % at 109 ps + K*250 ps) through the clock driver and buffer
Vck vck 0 {vdd}
Vg g 0 pulse(0 {vdd} 104p 10p 10p 115p 250p)
xcd g ckin vck 0 clkdrv
xcb ckin clk vdd 0 clkbuf
Cw_clk clk 0 {1f*cscale}
Cl_clk clk 0 7.6f

* differential input around the summer's common mode, behind the summer's output
Binp srcp 0 v = {vcm} + v(acc)/2
Binn srcn 0 v = {vcm} - v(acc)/2
Rsp srcp inp {1.2k*rscale}
Rsn srcn inn {1.2k*rscale}
Csp inp 0 2f
Csn inn 0 2f
Cw_inp inp 0 {1.15f*cscale}
Cw_inn inn 0 {1.15f*cscale}

* bisection state: acc on 1 pF; steps in the windows, reset to vg between segments (5 ps time constant)
Cacc acc 0 1p
Bacc 0 acc i = 1p*v(stp)*(v(outp) > {vdd/2} ? -1 : 1) + 0.2*(v(vg)-v(acc))*v(rst)

* threshold nodes: the DAC's level behind its output impedance; shorted to the level while rst settles it
Bthp vtp thp i = (v(vtp)-v(thp))*(1/{rth} + 0.2*v(rst))
Bthn vtn thn i = (v(vtn)-v(thn))*(1/{rth} + 0.2*v(rst))
Cthp thp 0 {cth}
Cthn thn 0 {cth}

xsa inp inn clk outp outn thp thn vdd 0 strongarm wire=1
* load: the mux-latch's input stage on outp (its 5/5-fin slvt dp inverter, whose output carries the
* junctions of the mux gates it feeds, 0.5 fF, and its wire), and the slice's wires
Nlpn dpb outp 0 0 nmos_slvt l=21n nfin=5 asej=4.455e-15 adej=4.455e-15 psej=3.3e-07 pdej=3.3e-07
Nlpp dpb outp vdd vdd pmos_slvt l=21n nfin=5 asej=4.455e-15 adej=4.455e-15 psej=3.3e-07 pdej=3.3e-07
Cl_dpb dpb 0 {0.5f+0.15f*cscale}
Cw_outp outp 0 {0.15f*cscale}
Cw_outn outn 0 {0.15f*cscale}

* the latches' operating point: straight to gmin stepping (doc/notes/digital.md)
.option noopiter
* 1 ps steps: within 0.3 mV of 0.5 ps steps at ff_cold (2 ps steps erred by up to 5 mV; doc/notes/slicer.md)
.tran 1p {tstop} 0 1p
.end
