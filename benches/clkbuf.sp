clock buffer bench: phase 0 at its loads, edge and delay
* Phase 0 carries the heaviest clock net: the two StrongARMs of slice 0 and the error StrongARM, the
* slice's mux-latch and the demux's two flops that take ck0 as their complement clock (spice/demux.sp:
* xc0 and xe1; the other phases carry one or two flop pins and no error StrongARM), plus 1 fF*cscale of
* wire (rx.sp). Two dmx_ff cells stand for the demux's pins here.
* ck180, the complement clock of those flops, comes from an ideal source with 18 ps edges.
* The bench's phase: rail to rail, 4 GHz, 25 ps ramps (0-100 %: 15 ps from 20 to 80 %, the slowest edge
* the plan allows). The StrongARMs see a 5 mV input at 0.5 V and equal thresholds, so they decide as in
* service; the mux is transparent; the demux's inputs are static.
* Figures: clkbuf_edge_ps (worst of the 20-80 % rise and fall at the loads, first cycle after the
* operating point),
* clkbuf_delay_ps (input 50 % to output 50 %, rising edges: the lane places its phases with it),
* clkbuf_fall_delay_ps, and clkbuf_ma (the buffer's own supply, 4 GHz, average over one period).
.include header.spice
.include cells.spice

.param trin=25p
Vdd vdd 0 {vdd}
Vcb vcb 0 {vdd}
Vin ckin 0 pulse(0 {vdd} {100p-trin/2} {trin} {trin} {125p-trin} 250p)
xcb ckin ck0 vcb 0 clkbuf
Cw_ck0 ck0 0 {1f*cscale}
* slice 0's speculative pair and the error slicer
Vip ip 0 0.5025
Vin_ inn 0 0.4975
Vth th 0 0.475
xsap ip inn ck0 pp pn th th vdd 0 strongarm wire={pair_wire}
xsan ip inn ck0 np nn th th vdd 0 strongarm wire={pair_wire}
xes ip inn ck0 e eb th th vdd 0 strongarm wire=1
* slice 0's mux-latch
xmux pp np vdd 0 0 ck0 d0 d0b vdd 0 mux wire={pair_wire}
Cw_d0 d0 0 {1f*cscale*pair_wire}
Cw_d0b d0b 0 {1f*cscale*pair_wire}
* the demux's flops on ck0; ck180 starts high (the complement of ck0), its edges 15 ps after the bench's
Vck180 ck180 0 pulse({vdd} 0 {100p+15p-9p} 18p 18p 107p 250p)
Vz z 0 0
xf1 z ck180 ck0 f1 vdd 0 dmx_ff
xf2 z ck180 ck0 f2 vdd 0 dmx_ff

* the operating point goes straight to gmin stepping: a static latch's loop has three solutions at DC,
* and a plain Newton start from 0 V can pass its metastable one (a singular matrix) before gmin stepping
* lands on a stable state
.option noopiter

.control
set num_threads=1
tran 0.25p 560p
let vd = v(vdd)[0]
let v2 = 0.2*vd
let v8 = 0.8*vd
let hv = 0.5*vd
meas tran tr trig v(ck0) val=$&v2 rise=1 targ v(ck0) val=$&v8 rise=1
meas tran tf trig v(ck0) val=$&v8 fall=1 targ v(ck0) val=$&v2 fall=1
meas tran dr trig v(ckin) val=$&hv rise=1 targ v(ck0) val=$&hv rise=1
meas tran df trig v(ckin) val=$&hv fall=1 targ v(ck0) val=$&hv fall=1
meas tran icb avg i(vcb) from=300p to=550p
let clkbuf_edge_ps = 1e12*((tr gt tf)*tr + (tr le tf)*tf)
let clkbuf_rise_ps = 1e12*tr
let clkbuf_fall_ps = 1e12*tf
let clkbuf_delay_ps = 1e12*dr
let clkbuf_fall_delay_ps = 1e12*df
let clkbuf_ma = -1e3*icb
echo "clkbuf_edge_ps = $&clkbuf_edge_ps"
echo "clkbuf_rise_ps = $&clkbuf_rise_ps"
echo "clkbuf_fall_ps = $&clkbuf_fall_ps"
echo "clkbuf_delay_ps = $&clkbuf_delay_ps"
echo "clkbuf_fall_delay_ps = $&clkbuf_fall_delay_ps"
echo "clkbuf_ma = $&clkbuf_ma"
.endc
.end
