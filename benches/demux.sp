demux bench: a short functional run at 4 GHz phases, the demux's supply current
* The four phases come as in the lane: the bench's clock drivers into the clock buffers (benches/
* driver.sp), each phase loaded by 1 fF*cscale of wire and, as their charge, its slice's StrongARMs and
* mux (7.2 fF at tt, 8.9 fF on phase 0 with the error StrongARM). The ideal waveforms lead by tdl, the
* drivers' and buffers' delay at this corner (meas_digital.demux_check sets it), so that the buffered
* ck0 rises at T0 = 300 ps + m*250 ps, ck90 62.5 ps later, and so on; ck180 and ck270 start high, being
* the complements of ck0 and ck90. Bit n (PRBS7, benches/prbs.py's lane seed, 40 bits) is sampled at
* T0 + n*62.5 ps by slice n mod 4, whose decision d_k changes to it 50 ps later (about the mux-latch's
* typical valid time) and holds for 4 UI, from a driver of the mux-latch's output stage loaded as a
* decision net is (1 fF*cscale of wire and 3 fF of tap and sel gates); e changes 40 ps after each ck0
* edge, from a driver of the SR latch's strength with 1 fF*cscale of wire. Each output carries
* 1 fF*cscale: the logic's input and its route.
* The demux has its own supply (vdmx) so that its current is its own: demux_ma, averaged over
* 2 ns of whole clock periods once the dividers have settled.
* benches/meas_digital.py reads demux.txt (clkb's falling edges are where the logic samples q and eq),
* finds the byte alignment and checks every byte and both error bits: demux_ok.
.include header.spice
.include cells.spice
.include levels.spice

Vdd vdd 0 {vdd}
Vdmx vdmx 0 {vdd}
.param tdl=38p
Vck vck 0 {vdd}
Vg0 g0 0 pulse(0 {vdd} {295p-tdl} 10p 10p 115p 250p)
Vg1 g1 0 pulse(0 {vdd} {357.5p-tdl} 10p 10p 115p 250p)
Vg2 g2 0 pulse({vdd} 0 {295p-tdl} 10p 10p 115p 250p)
Vg3 g3 0 pulse({vdd} 0 {357.5p-tdl} 10p 10p 115p 250p)
xd0 g0 ckin0 vck 0 clkdrv
xd1 g1 ckin1 vck 0 clkdrv
xd2 g2 ckin2 vck 0 clkdrv
xd3 g3 ckin3 vck 0 clkdrv
xb0 ckin0 ck0 vck 0 clkbuf
xb1 ckin1 ck90 vck 0 clkbuf
xb2 ckin2 ck180 vck 0 clkbuf
xb3 ckin3 ck270 vck 0 clkbuf
Cw_ck0 ck0 0 {1f*cscale}
Cw_ck90 ck90 0 {1f*cscale}
Cw_ck180 ck180 0 {1f*cscale}
Cw_ck270 ck270 0 {1f*cscale}
Cl_ck0 ck0 0 8.9f
Cl_ck90 ck90 0 7.2f
Cl_ck180 ck180 0 7.2f
Cl_ck270 ck270 0 7.2f
* bits (b0 first, sampled on ck0 at T0 = 300 ps, one per UI): 1011101110011001010101111111000000100000
* ebits (error bit of each ck0 sample, from 300 ps, one per 250 ps): 0011011010
Vd0 gd0 0 pwl(0.00p 0 345.00p 0 355.00p {vdd} 1345.00p {vdd} 1355.00p 0 1845.00p 0 1855.00p {vdd} 
+ 2095.00p {vdd} 2105.00p 0)
Vd1 gd1 0 pwl(0.00p 0 1407.50p 0 1417.50p {vdd} 2157.50p {vdd} 2167.50p 0)
Vd2 gd2 0 pwl(0.00p 0 470.00p 0 480.00p {vdd} 970.00p {vdd} 980.00p 0 1720.00p 0 1730.00p {vdd} 
+ 2220.00p {vdd} 2230.00p 0 2470.00p 0 2480.00p {vdd} 2720.00p {vdd} 2730.00p 0)
Vd3 gd3 0 pwl(0.00p 0 532.50p 0 542.50p {vdd} 2282.50p {vdd} 2292.50p 0)
Ve ge 0 pwl(0.00p 0 835.00p 0 845.00p {vdd} 1335.00p {vdd} 1345.00p 0 1585.00p 0 1595.00p {vdd} 
+ 2085.00p {vdd} 2095.00p 0 2335.00p 0 2345.00p {vdd} 2585.00p {vdd} 2595.00p 0)
* the decisions and e from drivers of the mux-latch's and the SR latch's strength, with their nets' loads
xdd0 gd0 d0 vck 0 muxdrv
xdd1 gd1 d1 vck 0 muxdrv
xdd2 gd2 d2 vck 0 muxdrv
xdd3 gd3 d3 vck 0 muxdrv
xde ge e vck 0 srdrv
Cl_d0 d0 0 {1f*cscale+3f}
Cl_d1 d1 0 {1f*cscale+3f}
Cl_d2 d2 0 {1f*cscale+3f}
Cl_d3 d3 0 {1f*cscale+3f}
Cw_e e 0 {1f*cscale}
xdmx d0 d1 d2 d3 e ck0 ck90 ck180 ck270 q7 q6 q5 q4 q3 q2 q1 q0 eq1 eq0 clkb clkw vdmx 0 demux
Cl_q7 q7 0 {1f*cscale}
Cl_q6 q6 0 {1f*cscale}
Cl_q5 q5 0 {1f*cscale}
Cl_q4 q4 0 {1f*cscale}
Cl_q3 q3 0 {1f*cscale}
Cl_q2 q2 0 {1f*cscale}
Cl_q1 q1 0 {1f*cscale}
Cl_q0 q0 0 {1f*cscale}
Cl_eq1 eq1 0 {1f*cscale}
Cl_eq0 eq0 0 {1f*cscale}
Cl_clkb clkb 0 {1f*cscale}
Cl_clkw clkw 0 {1f*cscale}

* the operating point goes straight to gmin stepping: a static latch's loop has three solutions at DC,
* and a plain Newton start from 0 V can pass its metastable one (a singular matrix) before gmin stepping
* lands on a stable state
.option noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p 3300p 0 1p
wrdata demux.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(eq0) v(eq1) v(clkb) v(clkw)
meas tran idmx avg i(vdmx) from=800p to=2800p
let demux_ma = -1e3*idmx
echo "demux_ma = $&demux_ma"
echo "demux_run_done = 1"
.endc
.end
