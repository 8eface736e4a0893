clock buffer bench: phase 0 at its loads, edge and delay
* Phase 0 carries the heaviest clock net: the two StrongARMs of slice 0 and the error StrongARM, the
* slice's mux-latch and the demux's two flops that take ck0 as their complement clock (spice/demux.sp:
* xc0 and xe1), plus 1 fF*cscale of wire (rx.sp). The other phases carry one StrongARM less.
* The buffer's input comes from the bench's clock driver (benches/driver.sp): an ideal 4 GHz waveform
* (clockwave: 8 ps edges 10-90 %, 50 % rising at 109 ps + K*250 ps) behind two inverters and 2 fF of route, as the lane's
* phases come (benches/rxdeck.py). ck180, the flops' other clock, comes the same way through a second
* buffer. The StrongARMs see a 5 mV input from the summer's stand-in (1.2 kohm*rscale and 2 fF a side)
* and their thresholds at code 0 behind the DACs' output resistance, so they decide as in service; the
* mux is transparent; the demux's inputs are the mux's d and the error slicer's e.
* Figures (second cycle, after the operating point has settled into the clocks):
*   clkbuf_edge_ps        worst of the 20-80 % rise and fall at ck0
*   clkbuf_delay_ps       the buffer's own delay, its input's 50 % to ck0's 50 %, rising edges
*   clkbuf_fall_delay_ps  the same, falling edges
*   clkbuf_src_delay_ps   the ideal waveform's 50 % to ck0's 50 %, rising: clock driver and buffer, the
*                         delay by which the lane places its phases (meas_digital.clkbuf_delay)
*   clkbuf_ma             the buffer's own supply, 4 GHz, average over one period
.include header.spice
.include cells.spice
.include levels.spice

.param vcm={5/7*vdd} rth={(9k*rscale+0.45k)*(76k*rscale+1.8k)/(85k*rscale+2.25k)}
Vdd vdd 0 {vdd}
Vcb vcb 0 {vdd}
Vck vck 0 {vdd}
Bg0 g0 0 V = vdd*clockfrom(time, 109p)
Vg2 g2_rest 0 {vdd}
Bg2 g2 g2_rest V = -vdd*clockfrom(time, 109p)
xd0 g0 ckin vck 0 clkdrv
xd2 g2 ckin2 vck 0 clkdrv
xcb ckin ck0 vcb 0 clkbuf
xb2 ckin2 ck180 vdd 0 clkbuf
Cw_ck0 ck0 0 {1f*cscale}
Cw_ck180 ck180 0 {1f*cscale}
* the rest of ck180's loads (its slice's two StrongARMs and mux, and two flop pins), as their charge
Cl_ck180 ck180 0 7.6f

* summer 0's output: 5 mV behind the summer's stand-in
Vsp srcp 0 {vcm+2.5m}
Vsn srcn 0 {vcm-2.5m}
Rsp srcp sump {1.2k*rscale}
Rsn srcn sumn {1.2k*rscale}
Csp sump 0 2f
Csn sumn 0 2f
Cw_sump sump 0 {1.15f*cscale}
Cw_sumn sumn 0 {1.15f*cscale}
* thresholds at code 0, one pair of DAC nodes for each StrongARM
Vth th 0 {vcm}
Rtpp th tpp {rth}
Rtpn th tpn {rth}
Rtnp th tnp {rth}
Rtnn th tnn {rth}
Rtep th tep {rth}
Rten th ten {rth}
Ctpp tpp 0 {40.15f*cscale}
Ctpn tpn 0 {40.15f*cscale}
Ctnp tnp 0 {40.15f*cscale}
Ctnn tnn 0 {40.15f*cscale}
Ctep tep 0 {40.15f*cscale}
Cten ten 0 {40.15f*cscale}
* slice 0's speculative pair and the error slicer
xsap sump sumn ck0 pp pn tpp tpn vdd 0 strongarm wire={pair_wire}
xsan sump sumn ck0 np nn tnp tnn vdd 0 strongarm wire={pair_wire}
xes sump sumn ck0 e eb tep ten vdd 0 strongarm wire=1
Cw_pp pp 0 {0.15f*cscale*pair_wire}
Cw_pn pn 0 {0.15f*cscale*pair_wire}
Cw_np np 0 {0.15f*cscale*pair_wire}
Cw_nn nn 0 {0.15f*cscale*pair_wire}
Cw_e e 0 {1f*cscale}
Cw_eb eb 0 {1f*cscale}
* slice 0's mux-latch
xmux pp np vdd 0 0 ck0 d0 d0b vdd 0 mux wire={pair_wire}
Cw_d0 d0 0 {1f*cscale*pair_wire}
Cw_d0b d0b 0 {1f*cscale*pair_wire}
* the demux's flops on ck0
xc0 d0 ck180 ck0 c0 vdd 0 dmx_ff wgm=2 wmn=2 wmp=3
xe1 e ck180 ck0 e1 vdd 0 dmx_ff wgm=2 wmn=2 wmp=3

* the operating point goes straight to gmin stepping: a static latch's loop has three solutions at DC,
* and a plain Newton start from 0 V can pass its metastable one (a singular matrix) before gmin stepping
* lands on a stable state
.option noopiter

.tran 0.25p 640p
.meas tran tr trig v(ck0) val={0.2*vdd} rise=2 targ v(ck0) val={0.8*vdd} rise=2
.meas tran tf trig v(ck0) val={0.8*vdd} fall=2 targ v(ck0) val={0.2*vdd} fall=2
.meas tran dr trig v(ckin) val={vdd/2} rise=2 targ v(ck0) val={vdd/2} rise=2
.meas tran df trig v(ckin) val={vdd/2} fall=2 targ v(ck0) val={vdd/2} fall=2
.meas tran ds trig v(g0) val={vdd/2} rise=2 targ v(ck0) val={vdd/2} rise=2
.meas tran icb avg i(vcb) from=359p to=609p
.meas tran clkbuf_edge_ps param='1e12*max(tr,tf)'
.meas tran clkbuf_rise_ps param='1e12*tr'
.meas tran clkbuf_fall_ps param='1e12*tf'
.meas tran clkbuf_delay_ps param='1e12*dr'
.meas tran clkbuf_fall_delay_ps param='1e12*df'
.meas tran clkbuf_src_delay_ps param='1e12*ds'
.meas tran clkbuf_ma param='-1e3*icb'
.end
