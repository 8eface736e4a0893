mux-latch hold test: d holds while clk is low, whatever sel, dp and dn do
* One mux-latch (spice/mux.sp) with its sources as in benches/mux.sp: clk through the clock driver and
* the clock buffer, sel, dp and dn from SR-latch drivers (benches/driver.sp), d and db on 1 fF of wire.
* Every input that the mux selects moves while clk is low; a latch that holds keeps d on its side of
* mid-rail, and d follows again once clk rises.
*
* Timeline (ps, ideal waveforms; the buffered clk follows about 30 to 45 ps later)
*   0    sel=1 dp=1 dn=0, clk high: d = 1
*   200  clk falls (d held at 1)
*   350  sel falls (open: d = dn = 0); 450 dp falls
*   650  clk rises: d = dn = 0
*   850  clk falls (d held at 0)
*   950  dn rises (open: d = 1); 1050 sel rises (open: d = dp = 0); 1150 dp rises (open: d = 1)
*   1250 clk rises: d = dp = 1
.include header.spice
.include cells.spice
.include levels.spice

.param tdt=10p
Vdd vdd 0 {vdd}
Vck vck 0 {vdd}
Vckg ckg 0 pwl(0 {vdd} 200p {vdd} {200p+tdt} 0 650p 0 {650p+tdt} {vdd} 850p {vdd} {850p+tdt} 0
+ 1250p 0 {1250p+tdt} {vdd})
xcd ckg ckin vck 0 clkdrv
xcb ckin clk vdd 0 clkbuf
Cw_clk clk 0 {1f*cscale}
Vselg selg 0 pwl(0 {vdd} 350p {vdd} {350p+tdt} 0 1050p 0 {1050p+tdt} {vdd})
Vdpg dpg 0 pwl(0 {vdd} 450p {vdd} {450p+tdt} 0 1150p 0 {1150p+tdt} {vdd})
Vdng dng 0 pwl(0 0 950p 0 {950p+tdt} {vdd})
xsel selg sel vdd 0 srdrv
xdp dpg dp vdd 0 srdrv
xdn dng dn vdd 0 srdrv
xm dp dn sel 0 0 clk d db vdd 0 mux wire={pair_wire}
Cw_d d 0 {1f*cscale*pair_wire}
Cw_db db 0 {1f*cscale*pair_wire}

* a static latch has three solutions at DC (benches/mux.sp)
.option noopiter

.control
set num_threads=1
tran 0.5p 1450p
let vd = v(vdd)[0]
* held 1, then held 0: from the buffered clk's fall to the ideal clk's rise
meas tran held1_min min v(d) from=300p to=650p
meas tran held0_max max v(d) from=950p to=1250p
* open again: d follows
meas tran open0 find v(d) at=840p
meas tran open1 find v(d) at=1440p
let mux_hold_low_v = held1_min
let mux_hold_high_v = held0_max
let mux_open_low_v = open0
let mux_open_high_v = open1
echo "mux_hold_low_v = $&mux_hold_low_v"
echo "mux_hold_high_v = $&mux_hold_high_v"
echo "mux_open_low_v = $&mux_open_low_v"
echo "mux_open_high_v = $&mux_open_high_v"
echo "vdd_v = $&vd"
.endc
.end
