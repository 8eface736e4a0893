demux capture flops: setup and hold times by bisection
* The demux captures its inputs with one flop cell (dmx_ff of spice/demux.sp) in three ways:
*   b  on a phase, the complement clock from the opposite phase (xc0 xc1 xe1: d0, d1, e); ideal here,
*      18 ps edges
*   c  on clkb's rising edge, its complement clkbb from the divider's feedback inverter (xq6 xq7: d2 and
*      d3 straight from the mux-latches into the byte register)
*   d  on clkbb's rising edge, i.e. on clkb's falling edge (xh2 xh3: d2, d3)
* clkbb comes from a plain inverter on the ideal clkb, 5/7 fins of lvt as the demux's clkbb inverter,
* loaded by the four way-c test flops and 1.8 fF*cscale for the demux's other clkbb gates and wire. Its
* lag clkb -> clkbb is at or above the demux's at tt (here 8.1 ps on clkb's rise, 7.7 ps on clkf's fall;
* in the demux 7.0 to 7.6 ps; every corner in doc/notes/digital.md): on the safe side for the hold of
* way c, which the lag widens. Way d's clock clkfb comes the same way from clkf.
* Each way is tested with rising and falling data, for setup (data moves t before the edge) and for hold
* (data moves back t after the edge): 12 flops in one deck. Times are from the data's 50 % point to the
* reference clock's 50 % point (ck rising; clkb rising for way c; clkf, standing for clkb, falling for
* way d), the figures the lane's capture slack subtracts. Clock: 140 ps period (70 ps halves: each
* latch is open at least 70 ps before it must hold, more than any time tried), initialising edge at
* 40 ps, test edge te at 180 ps. The deck writes the clocks and every q to flop.txt; the bisection is
* benches/meas_digital.py's flop_times(), which sets the .param lines of data times for each run:
* a trial passes when q reaches the right side of 50 % within 1.1 times its clock-to-q at the bracket's
* wide end (setup 60 ps, hold 50 ps: the deck's values, the first run) and still holds it 100 ps after
* the edge.
.include header.spice
.include cells.spice

Vdd vdd 0 {vdd}
.param te=180p tr=18p
* per-test data times: s = setup (data moves at te - t), h = hold (data moves back at te + t)
.param tsbr=60p tsbf=60p tscr=60p tscf=60p tsdr=60p tsdf=60p
.param thbr=50p thbf=50p thcr=50p thcf=50p thdr=50p thdf=50p

* clocks: ck/ckb ideal complementary (way b); clkb ideal, clkbb through the divider's feedback inverter
* (c); clkf falls at 40 ps and at te, its complement clkfb the same way clocks way d
Vck ck 0 pulse(0 {vdd} {40p-tr/2} {tr} {tr} {70p-tr} 140p)
Vckb ckb 0 pulse({vdd} 0 {40p-tr/2} {tr} {tr} {70p-tr} 140p)
Vclkb clkb 0 pulse(0 {vdd} {40p-tr/2} {tr} {tr} {70p-tr} 140p)
Nibn clkbb clkb 0 0 nmos_lvt l=21n nfin=5
Nibp clkbb clkb vdd vdd pmos_lvt l=21n nfin=7
Cl_clkbb clkbb 0 {1.8f*cscale}
Vclkf clkf 0 pulse({vdd} 0 {40p-tr/2} {tr} {tr} {70p-tr} 140p)
Nifn clkfb clkf 0 0 nmos_lvt l=21n nfin=5
Nifp clkfb clkf vdd vdd pmos_lvt l=21n nfin=7
Cl_clkfb clkfb 0 {1.8f*cscale}
Vss vss 0 0

* data: setup tests start at the opposite level (captured at 50 ps) and move at te - ts;
* hold tests move to the level under test 60 ps before te and back at te + th. 10 ps edges.
.param ed=10p
Vsbr dsbr 0 pwl(0 0 {te-tsbr-ed/2} 0 {te-tsbr+ed/2} {vdd})
Vsbf dsbf 0 pwl(0 {vdd} {te-tsbf-ed/2} {vdd} {te-tsbf+ed/2} 0)
Vscr dscr 0 pwl(0 0 {te-tscr-ed/2} 0 {te-tscr+ed/2} {vdd})
Vscf dscf 0 pwl(0 {vdd} {te-tscf-ed/2} {vdd} {te-tscf+ed/2} 0)
Vsdr dsdr 0 pwl(0 0 {te-tsdr-ed/2} 0 {te-tsdr+ed/2} {vdd})
Vsdf dsdf 0 pwl(0 {vdd} {te-tsdf-ed/2} {vdd} {te-tsdf+ed/2} 0)
Vhbr dhbr 0 pwl(0 0 {te-60p} 0 {te-60p+ed} {vdd} {te+thbr-ed/2} {vdd} {te+thbr+ed/2} 0)
Vhbf dhbf 0 pwl(0 {vdd} {te-60p} {vdd} {te-60p+ed} 0 {te+thbf-ed/2} 0 {te+thbf+ed/2} {vdd})
Vhcr dhcr 0 pwl(0 0 {te-60p} 0 {te-60p+ed} {vdd} {te+thcr-ed/2} {vdd} {te+thcr+ed/2} 0)
Vhcf dhcf 0 pwl(0 {vdd} {te-60p} {vdd} {te-60p+ed} 0 {te+thcf-ed/2} 0 {te+thcf+ed/2} {vdd})
Vhdr dhdr 0 pwl(0 0 {te-60p} 0 {te-60p+ed} {vdd} {te+thdr-ed/2} {vdd} {te+thdr+ed/2} 0)
Vhdf dhdf 0 pwl(0 {vdd} {te-60p} {vdd} {te-60p+ed} 0 {te+thdf-ed/2} 0 {te+thdf+ed/2} {vdd})

* the flops as the demux has them on its inputs (1+1-fin master pass gate), driven by ideal data sources
xsbr dsbr ck ckb qsbr vdd 0 dmx_ff wgm=1
xsbf dsbf ck ckb qsbf vdd 0 dmx_ff wgm=1
xscr dscr clkb clkbb qscr vdd 0 dmx_ff wgm=1
xscf dscf clkb clkbb qscf vdd 0 dmx_ff wgm=1
xsdr dsdr clkfb clkf qsdr vdd 0 dmx_ff wgm=1
xsdf dsdf clkfb clkf qsdf vdd 0 dmx_ff wgm=1
xhbr dhbr ck ckb qhbr vdd 0 dmx_ff wgm=1
xhbf dhbf ck ckb qhbf vdd 0 dmx_ff wgm=1
xhcr dhcr clkb clkbb qhcr vdd 0 dmx_ff wgm=1
xhcf dhcf clkb clkbb qhcf vdd 0 dmx_ff wgm=1
xhdr dhdr clkfb clkf qhdr vdd 0 dmx_ff wgm=1
xhdf dhdf clkfb clkf qhdf vdd 0 dmx_ff wgm=1
* each q drives a flop input's worth of load (a flop of the demux)
Cq1 qsbr 0 0.3f
Cq2 qsbf 0 0.3f
Cq3 qscr 0 0.3f
Cq4 qscf 0 0.3f
Cq5 qsdr 0 0.3f
Cq6 qsdf 0 0.3f
Cq7 qhbr 0 0.3f
Cq8 qhbf 0 0.3f
Cq9 qhcr 0 0.3f
Cq10 qhcf 0 0.3f
Cq11 qhdr 0 0.3f
Cq12 qhdf 0 0.3f

* the operating point goes straight to gmin stepping: a static latch's loop has three solutions at DC,
* and a plain Newton start from 0 V can pass its metastable one (a singular matrix) before gmin stepping
* lands on a stable state
.option noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p 290p 0 1p
wrdata flop.txt v(ck) v(clkb) v(clkf) v(clkbb) v(clkfb) v(qsbr) v(qsbf) v(qscr) v(qscf) v(qsdr) v(qsdf) v(qhbr) v(qhbf) v(qhcr) v(qhcf) v(qhdr) v(qhdf)
let hv = v(vdd)[0]/2
meas tran lagr trig v(clkb) val=$&hv rise=2 targ v(clkbb) val=$&hv fall=2
meas tran lagf trig v(clkf) val=$&hv fall=2 targ v(clkfb) val=$&hv rise=2
let flop_lag_rise_ps = 1e12*lagr
let flop_lag_fall_ps = 1e12*lagf
echo "flop_lag_rise_ps = $&flop_lag_rise_ps"
echo "flop_lag_fall_ps = $&flop_lag_fall_ps"
echo "flop_run_done = 1"
.endc
.end
