Unaroll slicer: StrongARM clock to SR output, 10 mV and 1 mV inputs, its kickback and supply current
* Phase 0 of the receiver as the lane has it. The bench's clock driver (benches/driver.sp) feeds the
* clock buffer, whose output ck0 (1 fF*cscale of wire) clocks the slice's P and N StrongARMs (xsa, the
* one measured, and xsn, wire = pair_wire), the error StrongARM (xse, wire = 1), the slice's mux-latch
* and the demux's two flops on ck0. The three StrongARMs sit on one summer output, here its stand-in:
* the input behind the summer's output resistance (1.2 kohm*rscale a side) and its own 2 fF, with the
* slice's 0.15 fF and the error slicer's 1 fF of wire. Each StrongARM's thresholds stand at code 0 (5/7
* vdd) behind the DACs' output resistance and 40 fF. Loads as in the slice: the P and N outputs outp
* drive the mux's dp and dn, the outn only their wire (0.15 fF*pair_wire); the mux's d and db carry
* their 1 fF*pair_wire and the demux flop that takes d0; the error slicer's e drives its demux flop and
* 1 fF of wire, eb 1 fF. ck180, the flops' other clock, comes through its own driver and buffer.
* The input alternates sign every cycle so that both outputs switch both ways every cycle:
*   cycles 0..4  +-10 mV (cycle 0 only sets the latch), cycles 5..8  +-1 mV
* qpK / qnK: ck0's 50 % rise at the StrongARM of cycle K to outp / outn 50 %.
* sa_kick_mv, sa_kick_cm_mv: the largest differential and common-mode departure of the summer node from
* its source over cycles 1..8, all three StrongARMs kicking.
* isa: mean current of the measured StrongARM's own supply over cycles 1..4 (whole cycles).
.include header.spice
.include cells.spice
.include levels.spice

.param vcm={5/7*vdd} a={10m/2} b={1m/2} rth={(9k*rscale+0.45k)*(76k*rscale+1.8k)/(85k*rscale+2.25k)}
Vdd vdd 0 {vdd}
Vsa vsa 0 {vdd}
* phases 0 and 180: ideal waveforms (50 % at 109 ps + K*250 ps) through the clock drivers and buffers
Vck vck 0 {vdd}
Vg0 g0 0 pulse(0 {vdd} 104p 10p 10p 115p 250p)
Vg2 g2 0 pulse({vdd} 0 104p 10p 10p 115p 250p)
xd0 g0 ckin0 vck 0 clkdrv
xd2 g2 ckin2 vck 0 clkdrv
xb0 ckin0 ck0 vdd 0 clkbuf
xb2 ckin2 ck180 vdd 0 clkbuf
Cw_ck0 ck0 0 {1f*cscale}
Cw_ck180 ck180 0 {1f*cscale}
* the rest of ck180's loads (its slice's two StrongARMs and mux, and two flop pins), as their charge
Cl_ck180 ck180 0 7.6f

* input: each value is set 60 ps before its cycle's ideal clock edge (edges at 109p + K*250p)
Vd dif 0 pwl(0 {2*a} 290p {2*a} 300p {-2*a} 540p {-2*a} 550p {2*a} 790p {2*a} 800p {-2*a}
+ 1040p {-2*a} 1050p {2*a} 1290p {2*a} 1300p {-2*b} 1540p {-2*b} 1550p {2*b} 1790p {2*b} 1800p {-2*b}
+ 2040p {-2*b} 2050p {2*b})
Binp srcp 0 v = {vcm} + v(dif)/2
Binn srcn 0 v = {vcm} - v(dif)/2
* the summer's output: 1.2 kohm and 2 fF a side, the slice's and the error slicer's wires
Rsp srcp sump {1.2k*rscale}
Rsn srcn sumn {1.2k*rscale}
Csp sump 0 2f
Csn sumn 0 2f
Cw_sump sump 0 {1.15f*cscale}
Cw_sumn sumn 0 {1.15f*cscale}

* thresholds at code 0: the DACs' level behind their output resistance and capacitance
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

* the three StrongARMs
xsa sump sumn ck0 outp outn tpp tpn vsa 0 strongarm wire={pair_wire}
xsn sump sumn ck0 np nn tnp tnn vdd 0 strongarm wire={pair_wire}
xse sump sumn ck0 e eb tep ten vdd 0 strongarm wire=1
Cw_outp outp 0 {0.15f*cscale*pair_wire}
Cw_outn outn 0 {0.15f*cscale*pair_wire}
Cw_np np 0 {0.15f*cscale*pair_wire}
Cw_nn nn 0 {0.15f*cscale*pair_wire}
Cw_e e 0 {1f*cscale}
Cw_eb eb 0 {1f*cscale}

* the slice's mux-latch (sel = 1: d follows P), and the demux's flops on ck0 (d0 and e)
xmux outp np vdd 0 0 ck0 d0 d0b vdd 0 mux wire={pair_wire}
Cw_d0 d0 0 {1f*cscale*pair_wire}
Cw_d0b d0b 0 {1f*cscale*pair_wire}
xc0 d0 ck180 ck0 c0 vdd 0 dmx_ff wgm=2 wmn=2 wmp=3
xe1 e ck180 ck0 e1 vdd 0 dmx_ff wgm=2 wmn=2 wmp=3

* the operating point goes straight to gmin stepping (the latches' loops: doc/notes/digital.md)
.option noopiter
.tran 1p 2.3n 0 1p
* 10 mV: cycles 1..4, 1 mV: cycles 6..8 (ideal edges at 109p + K*250p; the buffered edge at the
* StrongARM follows by about 40 ps)
.meas tran xp1 trig v(ck0) val={vdd/2} rise=1 td=339p targ v(outp) val={vdd/2} cross=1 td=339p
.meas tran qp1 param='xp1'
.meas tran xn1 trig v(ck0) val={vdd/2} rise=1 td=339p targ v(outn) val={vdd/2} cross=1 td=339p
.meas tran qn1 param='xn1'
.meas tran xp2 trig v(ck0) val={vdd/2} rise=1 td=589p targ v(outp) val={vdd/2} cross=1 td=589p
.meas tran qp2 param='xp2'
.meas tran xn2 trig v(ck0) val={vdd/2} rise=1 td=589p targ v(outn) val={vdd/2} cross=1 td=589p
.meas tran qn2 param='xn2'
.meas tran xp3 trig v(ck0) val={vdd/2} rise=1 td=839p targ v(outp) val={vdd/2} cross=1 td=839p
.meas tran qp3 param='xp3'
.meas tran xn3 trig v(ck0) val={vdd/2} rise=1 td=839p targ v(outn) val={vdd/2} cross=1 td=839p
.meas tran qn3 param='xn3'
.meas tran xp4 trig v(ck0) val={vdd/2} rise=1 td=1089p targ v(outp) val={vdd/2} cross=1 td=1089p
.meas tran qp4 param='xp4'
.meas tran xn4 trig v(ck0) val={vdd/2} rise=1 td=1089p targ v(outn) val={vdd/2} cross=1 td=1089p
.meas tran qn4 param='xn4'
.meas tran xp6 trig v(ck0) val={vdd/2} rise=1 td=1589p targ v(outp) val={vdd/2} cross=1 td=1589p
.meas tran qp6 param='xp6'
.meas tran xn6 trig v(ck0) val={vdd/2} rise=1 td=1589p targ v(outn) val={vdd/2} cross=1 td=1589p
.meas tran qn6 param='xn6'
.meas tran xp7 trig v(ck0) val={vdd/2} rise=1 td=1839p targ v(outp) val={vdd/2} cross=1 td=1839p
.meas tran qp7 param='xp7'
.meas tran xn7 trig v(ck0) val={vdd/2} rise=1 td=1839p targ v(outn) val={vdd/2} cross=1 td=1839p
.meas tran qn7 param='xn7'
.meas tran xp8 trig v(ck0) val={vdd/2} rise=1 td=2089p targ v(outp) val={vdd/2} cross=1 td=2089p
.meas tran qp8 param='xp8'
.meas tran xn8 trig v(ck0) val={vdd/2} rise=1 td=2089p targ v(outn) val={vdd/2} cross=1 td=2089p
.meas tran qn8 param='xn8'
* the decisions (outp 150 ps after each ideal edge): 0 1 0 1 for cycles 1..4, 1 0 1 for cycles 6..8
.meas tran dp1 find v(outp) at=509p
.meas tran dp2 find v(outp) at=759p
.meas tran dp3 find v(outp) at=1009p
.meas tran dp4 find v(outp) at=1259p
.meas tran dp6 find v(outp) at=1759p
.meas tran dp7 find v(outp) at=2009p
.meas tran dp8 find v(outp) at=2259p
* kickback: per cycle, from its ideal edge to 200 ps after it (the input settled 60 ps before)
.meas tran kx1 max par('v(sump)-v(sumn)-v(dif)') from=359p to=559p
.meas tran kn1 min par('v(sump)-v(sumn)-v(dif)') from=359p to=559p
.meas tran cx1 max par('(v(sump)+v(sumn))/2-vcm') from=359p to=559p
.meas tran cn1 min par('(v(sump)+v(sumn))/2-vcm') from=359p to=559p
.meas tran kx2 max par('v(sump)-v(sumn)-v(dif)') from=609p to=809p
.meas tran kn2 min par('v(sump)-v(sumn)-v(dif)') from=609p to=809p
.meas tran cx2 max par('(v(sump)+v(sumn))/2-vcm') from=609p to=809p
.meas tran cn2 min par('(v(sump)+v(sumn))/2-vcm') from=609p to=809p
.meas tran kx3 max par('v(sump)-v(sumn)-v(dif)') from=859p to=1059p
.meas tran kn3 min par('v(sump)-v(sumn)-v(dif)') from=859p to=1059p
.meas tran cx3 max par('(v(sump)+v(sumn))/2-vcm') from=859p to=1059p
.meas tran cn3 min par('(v(sump)+v(sumn))/2-vcm') from=859p to=1059p
.meas tran kx4 max par('v(sump)-v(sumn)-v(dif)') from=1109p to=1309p
.meas tran kn4 min par('v(sump)-v(sumn)-v(dif)') from=1109p to=1309p
.meas tran cx4 max par('(v(sump)+v(sumn))/2-vcm') from=1109p to=1309p
.meas tran cn4 min par('(v(sump)+v(sumn))/2-vcm') from=1109p to=1309p
.meas tran kx5 max par('v(sump)-v(sumn)-v(dif)') from=1359p to=1559p
.meas tran kn5 min par('v(sump)-v(sumn)-v(dif)') from=1359p to=1559p
.meas tran cx5 max par('(v(sump)+v(sumn))/2-vcm') from=1359p to=1559p
.meas tran cn5 min par('(v(sump)+v(sumn))/2-vcm') from=1359p to=1559p
.meas tran kx6 max par('v(sump)-v(sumn)-v(dif)') from=1609p to=1809p
.meas tran kn6 min par('v(sump)-v(sumn)-v(dif)') from=1609p to=1809p
.meas tran cx6 max par('(v(sump)+v(sumn))/2-vcm') from=1609p to=1809p
.meas tran cn6 min par('(v(sump)+v(sumn))/2-vcm') from=1609p to=1809p
.meas tran kx7 max par('v(sump)-v(sumn)-v(dif)') from=1859p to=2059p
.meas tran kn7 min par('v(sump)-v(sumn)-v(dif)') from=1859p to=2059p
.meas tran cx7 max par('(v(sump)+v(sumn))/2-vcm') from=1859p to=2059p
.meas tran cn7 min par('(v(sump)+v(sumn))/2-vcm') from=1859p to=2059p
.meas tran kx8 max par('v(sump)-v(sumn)-v(dif)') from=2109p to=2309p
.meas tran kn8 min par('v(sump)-v(sumn)-v(dif)') from=2109p to=2309p
.meas tran cx8 max par('(v(sump)+v(sumn))/2-vcm') from=2109p to=2309p
.meas tran cn8 min par('(v(sump)+v(sumn))/2-vcm') from=2109p to=2309p
.meas tran kxa param='max(max(kx1,kx2),max(kx3,kx4))'
.meas tran kxb param='max(max(kx5,kx6),max(kx7,kx8))'
.meas tran kna param='min(min(kn1,kn2),min(kn3,kn4))'
.meas tran knb param='min(min(kn5,kn6),min(kn7,kn8))'
.meas tran cxa param='max(max(cx1,cx2),max(cx3,cx4))'
.meas tran cxb param='max(max(cx5,cx6),max(cx7,cx8))'
.meas tran cna param='min(min(cn1,cn2),min(cn3,cn4))'
.meas tran cnb param='min(min(cn5,cn6),min(cn7,cn8))'
.meas tran sa_kick_mv param='1e3*max(max(kxa,kxb),-min(kna,knb))'
.meas tran sa_kick_cm_mv param='1e3*max(max(cxa,cxb),-min(cna,cnb))'
.meas tran isa avg i(vsa) from=359p to=1359p
.meas tran sa_idd_ua param='-isa*1e6'
.end
