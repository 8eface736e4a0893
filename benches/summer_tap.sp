summer_tap: tap steps at full code, settling to 90 % from the decision's 50 % crossing
* Summer 0's load (two StrongARMs and the error StrongARM of spice/strongarm.sp, 1.15 fF of wire per
* side), input held at 0 V differential on 0.50 V common mode. Tap 2 at +31 (sign 0), tap 3 at -31
* (sign 1), so both tap pairs of the sign switch are timed. d2 rises at 150 ps and falls at 550 ps; d3
* rises at 350 ps and falls at 750 ps; each step settles 200 ps before the next. Decision edges: 15 ps
* ramps 0 to vdd; the complement lags by 5 ps (the mux drives db one inverter after d). Settling is
* timed from d's 50 % crossing to the output's last crossing of 90 % of its change, the change taken
* from the output 10 ps before the edge to its value 190 ps after it (flat by then).
* Figures: summer_t2r_ps, summer_t2f_ps, summer_t3r_ps, summer_t3f_ps, summer_tap_settle_ps (worst),
* summer_t2_mv, summer_t3_mv (output change per step).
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

.param tr=15p sk=5p
Vdd vdd 0 dc {vdd}
Vddl vddl 0 dc {vdd}
Vhi hi 0 dc {vdd}
Iref vdd iref 20u
Vip inp 0 dc 0.5
Vin inn 0 dc 0.5
Vd2 d2 0 pwl(0 0 150p 0 {150p+tr} {vdd} 550p {vdd} {550p+tr} 0)
Vd2b d2b 0 pwl(0 {vdd} {150p+sk} {vdd} {150p+sk+tr} 0 {550p+sk} 0 {550p+sk+tr} {vdd})
Vd3 d3 0 pwl(0 0 350p 0 {350p+tr} {vdd} 750p {vdd} {750p+tr} 0)
Vd3b d3b 0 pwl(0 {vdd} {350p+sk} {vdd} {350p+sk+tr} 0 {750p+sk} 0 {750p+sk+tr} {vdd})

*  summer inp inn outp outn d2 d2b d3 d3b h2s h2_4..h2_0 h3s h3_4..h3_0 iref vdd vss
xs inp inn op on d2 d2b d3 d3b 0 hi hi hi hi hi hi hi hi hi hi hi iref vdd 0 summer
xsa op on hi pa na thd thc vddl 0 strongarm wire=1
xsb op on hi pb nb thd thc vddl 0 strongarm wire=1
xse op on hi pe ne thd thc vddl 0 strongarm wire=1
Cwp op 0 {1.15f*cscale}
Cwn on 0 {1.15f*cscale}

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
let s2r = (t2r90 - t2r50)*1e12
let s2f = (t2f90 - t2f50)*1e12
let s3r = (t3r90 - t3r50)*1e12
let s3f = (t3f90 - t3f50)*1e12
let sw = max(max(s2r, s2f), max(s3r, s3f))
let d2mv = (v2r0 - v2r1)*1e3
let d3mv = (v3r1 - v3r0)*1e3
echo "summer_t2r_ps = $&s2r"
echo "summer_t2f_ps = $&s2f"
echo "summer_t3r_ps = $&s3r"
echo "summer_t3f_ps = $&s3f"
echo "summer_tap_settle_ps = $&sw"
echo "summer_t2_mv = $&d2mv"
echo "summer_t3_mv = $&d3mv"
.endc
.end
