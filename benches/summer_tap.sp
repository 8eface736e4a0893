summer_tap: tap steps at full code, settling to 90 % from the decision's 50 % crossing
* Summer 0's load (two StrongARMs and the error StrongARM of spice/strongarm.sp, 1.15 fF of wire per
* side), inputs held at 5/7 vdd behind the CTLE's output resistance, iref from the bias block. Tap 2 at
* +31 (sign 0), tap 3 at -31 (sign 1), so both senses of the sign's gates are timed. The decisions come
* from two real mux-latches (spice/mux.sp, transparent, d = sel), whose sel a 15 ps edge drives through
* an inverter, and each decision net carries what it carries in the lane: 1 fF*cscale*pair_wire of wire
* on d and on db, the taps of two summers (this one and a second, on its other tap), and 0.4 fF*cscale
* on d for the next mux's sel and the demux's capture gate. d2 rises near 150 ps and falls near 550 ps;
* d3 rises near 350 ps and falls near 750 ps; each step settles 200 ps before the next. Settling is
* timed from d's 50 % crossing to the output's last crossing of 90 % of its change, the change taken
* from the output 10 ps before the edge to its value 190 ps after it (flat by then).
* Figures: summer_t2r_ps, summer_t2f_ps, summer_t3r_ps, summer_t3f_ps, summer_tap_settle_ps (worst),
* summer_t2_mv, summer_t3_mv (output change per step), summer_d_edge_ps (d2's rising edge, 20 to 80 %).
.include header.spice
.include cells.spice
* the operating point: gmin stepping from the start (noopiter) and 1 Gohm from every node to ground
* (under 1 nA a node): a plain first Newton step from all-zero voltages meets nodes with no conductance
* yet (the devices' internal nodes) and ngspice warns of a singular matrix
.options rshunt=1e9 noopiter

* the StrongARMs (spice/strongarm.sp) on their own supply, clock held high with the threshold 20 mV off
* zero, so each sits decided: its input pair in triode, its largest input capacitance (about 1 fF a side;
* in reset, clock low, the summer's pole is 20 to 25 % higher). Thresholds at the summer's 5/7 vdd.
Vthc thc 0 dc {vdd*5/7}
Vthd thd thc dc 0.02

.param tr=15p
Vdd vdd 0 dc {vdd}
Vddl vddl 0 dc {vdd}
Vddb vddb 0 dc {vdd}
Vddm vddm 0 dc {vdd}
Vhi hi 0 dc {vdd}

* bias
xbias bx0 iref irefb bx1 bx2 vddb 0 bias
Vbx0 bx0 0 0
Vbx1 bx1 0 0
Vbx2 bx2 0 0
Cwi iref 0 {1f*cscale}
Cwib irefb 0 {1f*cscale}

* inputs: the CTLE's output resistance, no signal
Vcm cm 0 dc {vdd*5/7}
Rsp cm inp {295*rscale}
Rsn cm inn {295*rscale}

* decisions: sel edges through an inverter, then the mux (dp = vdd, dn = 0, clk high: d = sel)
Vs2 s2in 0 pwl(0 {vdd} 150p {vdd} {150p+tr} 0 550p 0 {550p+tr} {vdd})
Vs3 s3in 0 pwl(0 {vdd} 350p {vdd} {350p+tr} 0 750p 0 {750p+tr} {vdd})
Nsi2n s2 s2in 0 0 nmos_slvt l=21n nfin=6
+ asej=5.346e-15 adej=5.346e-15 psej=3.96e-07 pdej=3.96e-07
Nsi2p s2 s2in vddm vddm pmos_slvt l=21n nfin=8
+ asej=7.128e-15 adej=7.128e-15 psej=5.28e-07 pdej=5.28e-07
Nsi3n s3 s3in 0 0 nmos_slvt l=21n nfin=6
+ asej=5.346e-15 adej=5.346e-15 psej=3.96e-07 pdej=3.96e-07
Nsi3p s3 s3in vddm vddm pmos_slvt l=21n nfin=8
+ asej=7.128e-15 adej=7.128e-15 psej=5.28e-07 pdej=5.28e-07
Cws2 s2 0 {1f*cscale}
Cws3 s3 0 {1f*cscale}
*   mux dp dn sel frc fsel clk d db vdd vss
xm2 hi 0 s2 0 0 hi d2 d2b vddm 0 mux wire={pair_wire}
xm3 hi 0 s3 0 0 hi d3 d3b vddm 0 mux wire={pair_wire}
Cwd2 d2 0 {1f*cscale*pair_wire}
Cwd2b d2b 0 {1f*cscale*pair_wire}
Cwd3 d3 0 {1f*cscale*pair_wire}
Cwd3b d3b 0 {1f*cscale*pair_wire}
Cnd2 d2 0 {0.4f*cscale}
Cnd3 d3 0 {0.4f*cscale}

*  summer inp inn outp outn d2 d2b d3 d3b h2s h2_4..h2_0 h3s h3_4..h3_0 iref vdd vss
xs inp inn op on d2 d2b d3 d3b 0 hi hi hi hi hi hi hi hi hi hi hi iref vdd 0 summer
xsa op on hi pa na thd thc vddl 0 strongarm wire=1
xsb op on hi pb nb thd thc vddl 0 strongarm wire=1
xse op on hi pe ne thd thc vddl 0 strongarm wire=1
Cwp op 0 {1.15f*cscale}
Cwn on 0 {1.15f*cscale}
* the second summer on each decision net: d3 at its tap 2, d2 at its tap 3, the same codes
xs2 inp inn op2 on2 d3 d3b d2 d2b 0 hi hi hi hi hi hi hi hi hi hi hi irefb vddl 0 summer
Cwp2 op2 0 {1.15f*cscale}
Cwn2 on2 0 {1.15f*cscale}

.control
set num_threads=1
tran 0.5p 950p 0 0.5p
let vo = v(op) - v(on)
let half = {vdd}/2
* tap 2 rising: outp - outn falls by t2
meas tran t2r50 when v(d2)=half rise=1
meas tran v2r0 find vo at=140p
meas tran v2r1 find vo at=340p
let l2r = v2r0 + 0.9*(v2r1 - v2r0)
meas tran t2r90 when vo=l2r fall=last from=150p to=340p
* tap 3 rising: sign 1, outp - outn rises by 31 LSB
meas tran t3r50 when v(d3)=half rise=1
meas tran v3r0 find vo at=340p
meas tran v3r1 find vo at=540p
let l3r = v3r0 + 0.9*(v3r1 - v3r0)
meas tran t3r90 when vo=l3r rise=last from=350p to=540p
* tap 2 falling
meas tran t2f50 when v(d2)=half fall=1
meas tran v2f0 find vo at=540p
meas tran v2f1 find vo at=740p
let l2f = v2f0 + 0.9*(v2f1 - v2f0)
meas tran t2f90 when vo=l2f rise=last from=550p to=740p
* tap 3 falling
meas tran t3f50 when v(d3)=half fall=1
meas tran v3f0 find vo at=740p
meas tran v3f1 find vo at=940p
let l3f = v3f0 + 0.9*(v3f1 - v3f0)
meas tran t3f90 when vo=l3f fall=last from=750p to=940p
* d2's rising edge
let lo = 0.2*{vdd}
let hi8 = 0.8*{vdd}
meas tran d2a when v(d2)=lo rise=1
meas tran d2c when v(d2)=hi8 rise=1
let s2r = (t2r90 - t2r50)*1e12
let s2f = (t2f90 - t2f50)*1e12
let s3r = (t3r90 - t3r50)*1e12
let s3f = (t3f90 - t3f50)*1e12
let sw = max(max(s2r, s2f), max(s3r, s3f))
let d2mv = (v2r0 - v2r1)*1e3
let d3mv = (v3r1 - v3r0)*1e3
let dedge = (d2c - d2a)*1e12
echo "summer_t2r_ps = $&s2r"
echo "summer_t2f_ps = $&s2f"
echo "summer_t3r_ps = $&s3r"
echo "summer_t3f_ps = $&s3f"
echo "summer_tap_settle_ps = $&sw"
echo "summer_t2_mv = $&d2mv"
echo "summer_t3_mv = $&d3mv"
echo "summer_d_edge_ps = $&dedge"
.endc
.end
