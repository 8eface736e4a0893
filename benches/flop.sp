demux capture flops: setup and hold times by bisection
* The demux captures its inputs with one flop cell (dmx_ff of spice/demux.sp) in three ways:
*   b  on a phase, the complement clock from the opposite phase (xc0 xc1 xe1: d0, d1, e)
*   c  on clkb's rising edge, its complement clkbb from the divider's feedback inverter (xq6 xq7: d2 and
*      d3 straight from the mux-latches into the byte register)
*   d  on clkbb's rising edge, i.e. on clkb's falling edge (xh2 xh3: d2, d3)
* Sources as in the demux. ck and ckb are phases: the bench's clock drivers into clock buffers, each
* loaded by 1 fF*cscale of wire and, as their charge, its slice's two StrongARMs and mux (7.2 fF at tt).
* clkb comes as the divider's output does, from a 6/9-fin lvt inverter (xdivb's slave), loaded by the
* test flops, clkbb's inverter and, as their charge, the rest of clkb's latch gates and its port's wire
* (2.8 fF); clkbb comes from a 5/7-fin lvt inverter on clkb, as the demux's, loaded by its test flops
* and 1.8 fF*cscale for the demux's other clkbb gates and wire. Way d's clkf and clkfb come the same way.
* The data come from drivers of the mux-latch's output stage (benches/driver.sp), as d0..d3 do; e comes
* from an SR latch, which is no faster.
* Each way is tested with rising and falling data, for setup (data moves t before the edge) and for hold
* (data moves back t after the edge): 12 flops in one deck. The data times are set relative to te, the
* ideal clocks' edge; benches/meas_digital.py's flop_times() refers them to the reference clock's 50 %
* point at the flops (ck rising; clkb rising for way c; clkf, standing for clkb, falling for way d), as
* the lane's capture slack subtracts them. Clock: 140 ps period (70 ps halves: each latch is open at
* least 70 ps before it must hold, more than any time tried), initialising edge at 40 ps, test edge te
* at 180 ps. The deck writes the clocks and every q to flop.txt; the bisection sets the .param lines of
* data times for each run: a trial passes when q reaches the right side of 50 % within 1.1 times its
* clock-to-q at the bracket's wide end (setup 60 ps, hold 50 ps: the deck's values, the first run) and
* still holds it 100 ps after the edge.
.include header.spice
.include cells.spice
.include levels.spice

Vdd vdd 0 {vdd}
.param te=180p
* per-test data times: s = setup (data moves at te - t), h = hold (data moves back at te + t)
.param tsbr=60p tsbf=60p tscr=60p tscf=60p tsdr=60p tsdf=60p
.param thbr=50p thbf=50p thcr=50p thcf=50p thdr=50p thdf=50p

* clocks, ideal waveforms (10 ps edges, 50 % at 40 ps and te) through their sources
Vbench vbench 0 {vdd}
Vgck gck 0 pulse(0 {vdd} {40p-5p} 10p 10p {70p-10p} 140p)
Vgckb gckb 0 pulse({vdd} 0 {40p-5p} 10p 10p {70p-10p} 140p)
Vgclkb gclkb 0 pulse({vdd} 0 {40p-5p} 10p 10p {70p-10p} 140p)
Vgclkf gclkf 0 pulse(0 {vdd} {40p-5p} 10p 10p {70p-10p} 140p)
* way b: phases through the clock drivers and buffers
xdck gck ckin vbench 0 clkdrv
xdckb gckb ckbin vbench 0 clkdrv
xbck ckin ck vbench 0 clkbuf
xbckb ckbin ckb vbench 0 clkbuf
Cw_ck ck 0 {1f*cscale}
Cw_ckb ckb 0 {1f*cscale}
Cl_ck ck 0 7.2f
Cl_ckb ckb 0 7.2f
* ways c and d: clkb (clkf) from the divider's output inverter, clkbb (clkfb) from the feedback inverter
Nobn clkb gclkb 0 0 nmos_lvt l=21n nfin=6
Nobp clkb gclkb vbench vbench pmos_lvt l=21n nfin=9
Cl_clkb clkb 0 2.8f
Nibn clkbb clkb 0 0 nmos_lvt l=21n nfin=5
Nibp clkbb clkb vbench vbench pmos_lvt l=21n nfin=7
Cl_clkbb clkbb 0 {1.8f*cscale}
Nofn clkf gclkf 0 0 nmos_lvt l=21n nfin=6
Nofp clkf gclkf vbench vbench pmos_lvt l=21n nfin=9
Cl_clkf clkf 0 2.8f
Nifn clkfb clkf 0 0 nmos_lvt l=21n nfin=5
Nifp clkfb clkf vbench vbench pmos_lvt l=21n nfin=7
Cl_clkfb clkfb 0 {1.8f*cscale}
Vss vss 0 0

* data: setup tests start at the opposite level (captured at 50 ps) and move at te - ts;
* hold tests move to the level under test 60 ps before te and back at te + th. Ideal waveforms with
* 10 ps edges, each through a driver of the mux-latch's output stage
.param ed=10p
Vsbr gsbr 0 pwl(0 0 {te-tsbr-ed/2} 0 {te-tsbr+ed/2} {vdd})
Vsbf gsbf 0 pwl(0 {vdd} {te-tsbf-ed/2} {vdd} {te-tsbf+ed/2} 0)
Vscr gscr 0 pwl(0 0 {te-tscr-ed/2} 0 {te-tscr+ed/2} {vdd})
Vscf gscf 0 pwl(0 {vdd} {te-tscf-ed/2} {vdd} {te-tscf+ed/2} 0)
Vsdr gsdr 0 pwl(0 0 {te-tsdr-ed/2} 0 {te-tsdr+ed/2} {vdd})
Vsdf gsdf 0 pwl(0 {vdd} {te-tsdf-ed/2} {vdd} {te-tsdf+ed/2} 0)
Vhbr ghbr 0 pwl(0 0 {te-60p} 0 {te-60p+ed} {vdd} {te+thbr-ed/2} {vdd} {te+thbr+ed/2} 0)
Vhbf ghbf 0 pwl(0 {vdd} {te-60p} {vdd} {te-60p+ed} 0 {te+thbf-ed/2} 0 {te+thbf+ed/2} {vdd})
Vhcr ghcr 0 pwl(0 0 {te-60p} 0 {te-60p+ed} {vdd} {te+thcr-ed/2} {vdd} {te+thcr+ed/2} 0)
Vhcf ghcf 0 pwl(0 {vdd} {te-60p} {vdd} {te-60p+ed} 0 {te+thcf-ed/2} 0 {te+thcf+ed/2} {vdd})
Vhdr ghdr 0 pwl(0 0 {te-60p} 0 {te-60p+ed} {vdd} {te+thdr-ed/2} {vdd} {te+thdr+ed/2} 0)
Vhdf ghdf 0 pwl(0 {vdd} {te-60p} {vdd} {te-60p+ed} 0 {te+thdf-ed/2} 0 {te+thdf+ed/2} {vdd})

xdsbr gsbr dsbr vbench 0 muxdrv
xdsbf gsbf dsbf vbench 0 muxdrv
xdscr gscr dscr vbench 0 muxdrv
xdscf gscf dscf vbench 0 muxdrv
xdsdr gsdr dsdr vbench 0 muxdrv
xdsdf gsdf dsdf vbench 0 muxdrv
xdhbr ghbr dhbr vbench 0 muxdrv
xdhbf ghbf dhbf vbench 0 muxdrv
xdhcr ghcr dhcr vbench 0 muxdrv
xdhcf ghcf dhcf vbench 0 muxdrv
xdhdr ghdr dhdr vbench 0 muxdrv
xdhdf ghdf dhdf vbench 0 muxdrv
* each data net carries a decision net's wire and, as their charge, its four tap gates and the next
* mux's sel (3 fF)
Cdsbr dsbr 0 {1f*cscale+3f}
Cdsbf dsbf 0 {1f*cscale+3f}
Cdscr dscr 0 {1f*cscale+3f}
Cdscf dscf 0 {1f*cscale+3f}
Cdsdr dsdr 0 {1f*cscale+3f}
Cdsdf dsdf 0 {1f*cscale+3f}
Cdhbr dhbr 0 {1f*cscale+3f}
Cdhbf dhbf 0 {1f*cscale+3f}
Cdhcr dhcr 0 {1f*cscale+3f}
Cdhcf dhcf 0 {1f*cscale+3f}
Cdhdr dhdr 0 {1f*cscale+3f}
Cdhdf dhdf 0 {1f*cscale+3f}

* the flops as the demux has them on its inputs (2+2-fin master pass gate, 2/3-fin master inverter)
xsbr dsbr ck ckb qsbr vdd 0 dmx_ff wgm=2 wmn=2 wmp=3
xsbf dsbf ck ckb qsbf vdd 0 dmx_ff wgm=2 wmn=2 wmp=3
xscr dscr clkb clkbb qscr vdd 0 dmx_ff wgm=2 wmn=2 wmp=3
xscf dscf clkb clkbb qscf vdd 0 dmx_ff wgm=2 wmn=2 wmp=3
xsdr dsdr clkfb clkf qsdr vdd 0 dmx_ff wgm=2 wmn=2 wmp=3
xsdf dsdf clkfb clkf qsdf vdd 0 dmx_ff wgm=2 wmn=2 wmp=3
xhbr dhbr ck ckb qhbr vdd 0 dmx_ff wgm=2 wmn=2 wmp=3
xhbf dhbf ck ckb qhbf vdd 0 dmx_ff wgm=2 wmn=2 wmp=3
xhcr dhcr clkb clkbb qhcr vdd 0 dmx_ff wgm=2 wmn=2 wmp=3
xhcf dhcf clkb clkbb qhcf vdd 0 dmx_ff wgm=2 wmn=2 wmp=3
xhdr dhdr clkfb clkf qhdr vdd 0 dmx_ff wgm=2 wmn=2 wmp=3
xhdf dhdf clkfb clkf qhdf vdd 0 dmx_ff wgm=2 wmn=2 wmp=3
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
tran 0.5p 340p 0 1p
wrdata flop.txt v(ck) v(clkb) v(clkf) v(clkbb) v(clkfb) v(dsbr) v(dsbf) v(dscr) v(dscf) v(dsdr) v(dsdf) v(dhbr) v(dhbf) v(dhcr) v(dhcf) v(dhdr) v(dhdf) v(qsbr) v(qsbf) v(qscr) v(qscf) v(qsdr) v(qsdf) v(qhbr) v(qhbf) v(qhcr) v(qhcf) v(qhdr) v(qhdf)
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
