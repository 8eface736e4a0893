mux-latch bench: sel to d, clk to d, data to d, hold and force, at its slice's loads
* The device under test (xb) takes sel from an identical mux (xa, transparent, dp=1 dn=0, so d_a = sel_a)
* so that sel has the edge a real decision has; its d drives the next mux's sel (xc) and, like db, the
* wire of slice.sp (1 fF*cscale*pair_wire), the tap gates of two summers (four 5-fin nmos_slvt gates, as
* in spice/summer.sp) and the demux's capture inputs (two flop inputs, as d2 and d3 have).
* Sources as in the lane: clk is the clock buffer's output, its input from the bench's clock driver
* (benches/driver.sp), loaded as a phase of slices 1 to 3 is: this mux, 1 fF*cscale of wire and the
* clock pins of two StrongARMs and two demux flops, here as the 3.7 fF of charge they draw on an edge
* at tt (3.2 at ss_hot, 4.4 at ff_cold; a StrongARM's clock pin 1.65 fF at tt, two flop pins 0.4 fF).
* dp and dn come from drivers of the SR latch's strength (benches/driver.sp), frc and fsel from the
* register through 1 kohm.
*
* Timeline (ps, ideal waveforms; the buffered clk follows about 30 to 45 ps later); clk is high except
* 1100-1400 and 1600-1900
*   sel rises 200, falls 400, with dp=1 dn=0: d = sel            (sel -> d, buffer mode)
*   dp=0 dn=1 from 600: d = !sel; sel rises 700, falls 900       (sel -> d, inverting mode)
*   dp=1 dn=0 from 1000; clk falls 1100
*   sel rises 1200 (clk low: d holds 0); clk rises 1400          (clk -> d, d rising)
*   clk falls 1600; sel falls 1700 (clk low: d holds 1); clk rises 1900   (clk -> d, d falling)
*   sel = 0: dn rises 2100, falls 2300                           (data -> d through dn)
*   sel rises 2400 (d = dp = 1); dp falls 2600, rises 2800       (data -> d through dp)
*   frc=1 fsel=0 at 3000 (d = dn = 0 although sel = 1); fsel=1 at 3200 (d = dp = 1);
*   sel falls 3400 (ignored: d stays 1); frc=0 at 3600 (d = sel ? dp : dn = dn = 0)
* Each delay is from the 50 % point of the input at the mux's pin to that of d or db.
.include header.spice
.include cells.spice
.include levels.spice

.param tdt=10p
Vdd vdd 0 {vdd}
* driver mux xa: d_a (= sel of the device under test) follows sel_a
Vsela sela 0 pwl(0 0 200p 0 {200p+tdt} {vdd} 400p {vdd} {400p+tdt} 0 700p 0 {700p+tdt} {vdd}
+ 900p {vdd} {900p+tdt} 0 1200p 0 {1200p+tdt} {vdd} 1700p {vdd} {1700p+tdt} 0 2400p 0 {2400p+tdt} {vdd}
+ 3400p {vdd} {3400p+tdt} 0)
xa vdd 0 sela 0 0 vdd sel sela_b vdd 0 mux wire={pair_wire}
* the device under test: its clock through the clock driver and the clock buffer
Vckg ckg 0 pwl(0 {vdd} 1100p {vdd} {1100p+tdt} 0 1400p 0 {1400p+tdt} {vdd} 1600p {vdd} {1600p+tdt} 0
+ 1900p 0 {1900p+tdt} {vdd})
Vck vck 0 {vdd}
xcd ckg ckin vck 0 clkdrv
xcb ckin clk vdd 0 clkbuf
Cw_clk clk 0 {1f*cscale}
Cck_loads clk 0 3.7f
* dp, dn: SR-latch drivers from ideal waveforms
Vdpg dpg 0 pwl(0 {vdd} 600p {vdd} {600p+tdt} 0 1000p 0 {1000p+tdt} {vdd} 2600p {vdd} {2600p+tdt} 0
+ 2800p 0 {2800p+tdt} {vdd})
Vdng dng 0 pwl(0 0 600p 0 {600p+tdt} {vdd} 1000p {vdd} {1000p+tdt} 0 2100p 0 {2100p+tdt} {vdd}
+ 2300p {vdd} {2300p+tdt} 0)
xdp dpg dp vdd 0 srdrv
xdn dng dn vdd 0 srdrv
Cw_dp dp 0 {0.15f*cscale*pair_wire}
Cw_dn dn 0 {0.15f*cscale*pair_wire}
* force codes from the register, through 1 kohm
Vfrc frcg 0 pwl(0 0 3000p 0 {3000p+tdt} {vdd} 3600p {vdd} {3600p+tdt} 0)
Vfsel fselg 0 pwl(0 0 3200p 0 {3200p+tdt} {vdd})
Rfrc frcg frc 1k
Rfsel fselg fsel 1k
xb dp dn sel frc fsel clk d db vdd 0 mux wire={pair_wire}
* loads of d and db: the next mux's sel, the wires, two tap gates each, a demux input
xc vdd 0 d 0 0 vdd dc dcb vdd 0 mux wire={pair_wire}
Cw_sel sel 0 {1f*cscale*pair_wire}
Cw_d d 0 {1f*cscale*pair_wire}
Cw_db db 0 {1f*cscale*pair_wire}
* summer tap devices (spice/summer.sp): each decision drives, in each of two summers, the gates of
* tap pairs a and b (5-fin nmos_slvt, spice/summer.sp), drains at the summer output, sources on the tap tail
Vtapd tapd 0 0.5
Vtaps taps 0 0.15
Nt1 tapd d taps 0 nmos_slvt l=21n nfin=5
Nt2 tapd d taps 0 nmos_slvt l=21n nfin=5
Nt3 tapd d taps 0 nmos_slvt l=21n nfin=5
Nt4 tapd d taps 0 nmos_slvt l=21n nfin=5
Nt5 tapd db taps 0 nmos_slvt l=21n nfin=5
Nt6 tapd db taps 0 nmos_slvt l=21n nfin=5
Nt7 tapd db taps 0 nmos_slvt l=21n nfin=5
Nt8 tapd db taps 0 nmos_slvt l=21n nfin=5
* the demux: d2 and d3 each feed two flops (spice/demux.sp, 2+2-fin pass gates), one master open (on
* clkb) while the other is closed (on clkbb); their latches stand here
xdm1 d vdd 0 dmx1 dmx1b vdd 0 dmx_lat wg=2 wyn=2 wyp=3
xdm2 d 0 vdd dmx2 dmx2b vdd 0 dmx_lat wg=2 wyn=2 wyp=3

* the operating point goes straight to gmin stepping: a static latch's loop has three solutions at DC,
* and a plain Newton start from 0 V can pass its metastable one (a singular matrix) before gmin stepping
* lands on a stable state
.option noopiter

.control
set num_threads=1
tran 0.25p 3900p
let vd = v(vdd)[0]
let hv = vd/2
* sel -> d and db, buffer mode (d = sel) and inverting mode (d = !sel), clk high
meas tran s1 trig v(sel) val=$&hv rise=1 td=150p targ v(d) val=$&hv rise=1 td=150p
meas tran s2 trig v(sel) val=$&hv fall=1 td=350p targ v(d) val=$&hv fall=1 td=350p
meas tran s3 trig v(sel) val=$&hv rise=1 td=650p targ v(d) val=$&hv fall=1 td=650p
meas tran s4 trig v(sel) val=$&hv fall=1 td=850p targ v(d) val=$&hv rise=1 td=850p
meas tran b1 trig v(sel) val=$&hv rise=1 td=150p targ v(db) val=$&hv fall=1 td=150p
meas tran b2 trig v(sel) val=$&hv fall=1 td=350p targ v(db) val=$&hv rise=1 td=350p
meas tran b3 trig v(sel) val=$&hv rise=1 td=650p targ v(db) val=$&hv rise=1 td=650p
meas tran b4 trig v(sel) val=$&hv fall=1 td=850p targ v(db) val=$&hv fall=1 td=850p
* hold: d while clk is low and sel moves
meas tran hold1 max v(d) from=1150p to=1400p
meas tran hold2 min v(d) from=1650p to=1900p
* clk -> d and db
meas tran c1 trig v(clk) val=$&hv rise=1 td=1350p targ v(d) val=$&hv rise=1 td=1350p
meas tran c2 trig v(clk) val=$&hv rise=1 td=1850p targ v(d) val=$&hv fall=1 td=1850p
meas tran c3 trig v(clk) val=$&hv rise=1 td=1350p targ v(db) val=$&hv fall=1 td=1350p
meas tran c4 trig v(clk) val=$&hv rise=1 td=1850p targ v(db) val=$&hv rise=1 td=1850p
* data -> d, through dn and through dp
meas tran t1 trig v(dn) val=$&hv rise=1 td=2050p targ v(d) val=$&hv rise=1 td=2050p
meas tran t2 trig v(dn) val=$&hv fall=1 td=2250p targ v(d) val=$&hv fall=1 td=2250p
meas tran t3 trig v(dp) val=$&hv fall=1 td=2550p targ v(d) val=$&hv fall=1 td=2550p
meas tran t4 trig v(dp) val=$&hv rise=1 td=2750p targ v(d) val=$&hv rise=1 td=2750p
meas tran t5 trig v(dn) val=$&hv rise=1 td=2050p targ v(db) val=$&hv fall=1 td=2050p
meas tran t6 trig v(dn) val=$&hv fall=1 td=2250p targ v(db) val=$&hv rise=1 td=2250p
meas tran t7 trig v(dp) val=$&hv fall=1 td=2550p targ v(db) val=$&hv rise=1 td=2550p
meas tran t8 trig v(dp) val=$&hv rise=1 td=2750p targ v(db) val=$&hv fall=1 td=2750p
* force
meas tran f1 find v(d) at=3150p
meas tran f2 find v(d) at=3350p
meas tran f3 find v(d) at=3550p
meas tran f4 find v(d) at=3800p
* worst of each set: (a gt b)*a + (a le b)*b, pairwise
let m1 = (s1 gt s2)*s1 + (s1 le s2)*s2
let m2 = (s3 gt s4)*s3 + (s3 le s4)*s4
let mux_sel_d_ps = 1e12*((m1 gt m2)*m1 + (m1 le m2)*m2)
let m1 = (b1 gt b2)*b1 + (b1 le b2)*b2
let m2 = (b3 gt b4)*b3 + (b3 le b4)*b4
let mux_sel_db_ps = 1e12*((m1 gt m2)*m1 + (m1 le m2)*m2)
let m1 = (c1 gt c2)*c1 + (c1 le c2)*c2
let mux_clk_d_ps = 1e12*m1
let m2 = (c3 gt c4)*c3 + (c3 le c4)*c4
let mux_clk_db_ps = 1e12*m2
let m1 = (t1 gt t2)*t1 + (t1 le t2)*t2
let m2 = (t3 gt t4)*t3 + (t3 le t4)*t4
let mux_data_d_ps = 1e12*((m1 gt m2)*m1 + (m1 le m2)*m2)
let m1 = (t5 gt t6)*t5 + (t5 le t6)*t6
let m2 = (t7 gt t8)*t7 + (t7 le t8)*t8
let mux_data_db_ps = 1e12*((m1 gt m2)*m1 + (m1 le m2)*m2)
let h2 = vd - hold2
let mux_hold_dev_v = (hold1 gt h2)*hold1 + (hold1 le h2)*h2
let fok = (f1 lt 0.2*vd) & (f2 gt 0.8*vd) & (f3 gt 0.8*vd) & (f4 lt 0.2*vd)
let hok = mux_hold_dev_v lt 0.1*vd
let mux_func_ok = fok & hok
echo "mux_sel_d_ps = $&mux_sel_d_ps"
echo "mux_sel_db_ps = $&mux_sel_db_ps"
echo "mux_clk_d_ps = $&mux_clk_d_ps"
echo "mux_clk_db_ps = $&mux_clk_db_ps"
echo "mux_data_d_ps = $&mux_data_d_ps"
echo "mux_data_db_ps = $&mux_data_db_ps"
echo "mux_hold_dev_v = $&mux_hold_dev_v"
echo "mux_func_ok = $&mux_func_ok"
.endc
.end
