demux capture flops: setup and hold times by bisection
* The demux captures its inputs in four ways (spice/demux.sp):
*   a  dmx_ffe, enable high (xh0 xh1 xh2 xe0): d through the enable pass gate, clock and complement from
*      two opposite phases (ideal here, 18 ps edges)
*   b  dmx_ff (xc0 xc1 xe1): the same without the enable gate
*   c  dmx_ff on clkb's rising edge, its complement clkbb from the demux's inverter (xq6 xq7: d2 and d3
*      straight from the mux-latches into the byte register)
*   d  dmx_ff on clkbb's rising edge, i.e. on clkb's falling edge (xh3: d3)
* clkbb's inverter (dmx_ckinv) carries the load it has in the demux (52 gate fins: the complement-clock
* pins of 10 byte-register flops, the clock pins of xh3 and of the clkw divider, two enable gates' enb,
* and its wire), here a capacitor of 2.0 fF*cscale: it gives the lag clkb -> clkbb of 11 to 12 ps at tt,
* against 9 to 11 ps in the demux (benches/demux.sp), on the safe side for the hold of ways c and d.
* Each way is tested with rising and falling data, for setup (data moves t before the edge) and for hold
* (data moves back t after the edge): 16 flops in one deck. Times are from the data's 50 % point to the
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
.param tsar=60p tsaf=60p tsbr=60p tsbf=60p tscr=60p tscf=60p tsdr=60p tsdf=60p
.param thar=50p thaf=50p thbr=50p thbf=50p thcr=50p thcf=50p thdr=50p thdf=50p

* clocks: ck/ckb ideal complementary (ways a, b); clkb ideal, clkbb through the demux's inverter (c);
* clkf falls at 40 ps and at te, its complement clkfb through the inverter clocks way d
Vck ck 0 pulse(0 {vdd} {40p-tr/2} {tr} {tr} {70p-tr} 140p)
Vckb ckb 0 pulse({vdd} 0 {40p-tr/2} {tr} {tr} {70p-tr} 140p)
Vclkb clkb 0 pulse(0 {vdd} {40p-tr/2} {tr} {tr} {70p-tr} 140p)
xib clkb clkbb vdd 0 dmx_ckinv
Cl_clkbb clkbb 0 {2.0f*cscale}
Vclkf clkf 0 pulse({vdd} 0 {40p-tr/2} {tr} {tr} {70p-tr} 140p)
xif clkf clkfb vdd 0 dmx_ckinv
Cl_clkfb clkfb 0 {2.0f*cscale}

* data: setup tests start at the opposite level (captured at 50 ps) and move at te - ts;
* hold tests move to the level under test 60 ps before te and back at te + th. 10 ps edges.
.param ed=10p
Vsar dsar 0 pwl(0 0 {te-tsar-ed/2} 0 {te-tsar+ed/2} {vdd})
Vsaf dsaf 0 pwl(0 {vdd} {te-tsaf-ed/2} {vdd} {te-tsaf+ed/2} 0)
Vsbr dsbr 0 pwl(0 0 {te-tsbr-ed/2} 0 {te-tsbr+ed/2} {vdd})
Vsbf dsbf 0 pwl(0 {vdd} {te-tsbf-ed/2} {vdd} {te-tsbf+ed/2} 0)
Vscr dscr 0 pwl(0 0 {te-tscr-ed/2} 0 {te-tscr+ed/2} {vdd})
Vscf dscf 0 pwl(0 {vdd} {te-tscf-ed/2} {vdd} {te-tscf+ed/2} 0)
Vsdr dsdr 0 pwl(0 0 {te-tsdr-ed/2} 0 {te-tsdr+ed/2} {vdd})
Vsdf dsdf 0 pwl(0 {vdd} {te-tsdf-ed/2} {vdd} {te-tsdf+ed/2} 0)
Vhar dhar 0 pwl(0 0 {te-60p} 0 {te-60p+ed} {vdd} {te+thar-ed/2} {vdd} {te+thar+ed/2} 0)
Vhaf dhaf 0 pwl(0 {vdd} {te-60p} {vdd} {te-60p+ed} 0 {te+thaf-ed/2} 0 {te+thaf+ed/2} {vdd})
Vhbr dhbr 0 pwl(0 0 {te-60p} 0 {te-60p+ed} {vdd} {te+thbr-ed/2} {vdd} {te+thbr+ed/2} 0)
Vhbf dhbf 0 pwl(0 {vdd} {te-60p} {vdd} {te-60p+ed} 0 {te+thbf-ed/2} 0 {te+thbf+ed/2} {vdd})
Vhcr dhcr 0 pwl(0 0 {te-60p} 0 {te-60p+ed} {vdd} {te+thcr-ed/2} {vdd} {te+thcr+ed/2} 0)
Vhcf dhcf 0 pwl(0 {vdd} {te-60p} {vdd} {te-60p+ed} 0 {te+thcf-ed/2} 0 {te+thcf+ed/2} {vdd})
Vhdr dhdr 0 pwl(0 0 {te-60p} 0 {te-60p+ed} {vdd} {te+thdr-ed/2} {vdd} {te+thdr+ed/2} 0)
Vhdf dhdf 0 pwl(0 {vdd} {te-60p} {vdd} {te-60p+ed} 0 {te+thdf-ed/2} 0 {te+thdf+ed/2} {vdd})

* the flops, driven by ideal data sources
xsar dsar vdd 0 ck ckb qsar vdd 0 dmx_ffe
xsaf dsaf vdd 0 ck ckb qsaf vdd 0 dmx_ffe
xsbr dsbr ck ckb qsbr vdd 0 dmx_ff
xsbf dsbf ck ckb qsbf vdd 0 dmx_ff
xscr dscr clkb clkbb qscr vdd 0 dmx_ff
xscf dscf clkb clkbb qscf vdd 0 dmx_ff
xsdr dsdr clkfb clkf qsdr vdd 0 dmx_ff
xsdf dsdf clkfb clkf qsdf vdd 0 dmx_ff
xhar dhar vdd 0 ck ckb qhar vdd 0 dmx_ffe
xhaf dhaf vdd 0 ck ckb qhaf vdd 0 dmx_ffe
xhbr dhbr ck ckb qhbr vdd 0 dmx_ff
xhbf dhbf ck ckb qhbf vdd 0 dmx_ff
xhcr dhcr clkb clkbb qhcr vdd 0 dmx_ff
xhcf dhcf clkb clkbb qhcf vdd 0 dmx_ff
xhdr dhdr clkfb clkf qhdr vdd 0 dmx_ff
xhdf dhdf clkfb clkf qhdf vdd 0 dmx_ff
* each q drives a flop input's worth of load (the byte register or the logic)
Cq1 qsar 0 0.3f
Cq2 qsaf 0 0.3f
Cq3 qsbr 0 0.3f
Cq4 qsbf 0 0.3f
Cq5 qscr 0 0.3f
Cq6 qscf 0 0.3f
Cq7 qsdr 0 0.3f
Cq8 qsdf 0 0.3f
Cq9 qhar 0 0.3f
Cq10 qhaf 0 0.3f
Cq11 qhbr 0 0.3f
Cq12 qhbf 0 0.3f
Cq13 qhcr 0 0.3f
Cq14 qhcf 0 0.3f
Cq15 qhdr 0 0.3f
Cq16 qhdf 0 0.3f

* the operating point goes straight to gmin stepping: a static latch's loop has three solutions at DC,
* and a plain Newton start from 0 V can pass its metastable one (a singular matrix) before gmin stepping
* lands on a stable state
.option noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p 290p 0 1p
wrdata flop.txt v(ck) v(clkb) v(clkf) v(qsar) v(qsaf) v(qsbr) v(qsbf) v(qscr) v(qscf) v(qsdr) v(qsdf) v(qhar) v(qhaf) v(qhbr) v(qhbf) v(qhcr) v(qhcf) v(qhdr) v(qhdf)
echo "flop_run_done = 1"
.endc
.end
