capture bench (design review R2): four mux-latches in their ring into the demux, capture slack
* The four mux-latches of rx, sel of each from the previous slice's d, clk from its phase, each d and db
* loaded as in rx (1 fF*cscale*pair_wire of wire, the tap gates of two summers: four 5-fin nmos_slvt
* gates, here one 20-fin device at the same bias), drive the demux; its outputs carry 1 fF*cscale each,
* the logic's input and route. Phases as in the lane: the bench's clock drivers into the clock buffers
* (benches/driver.sp), each phase loaded by 1 fF*cscale of wire and its StrongARMs' clock pins; ck0
* rising at the buffers' outputs at T0 = 250 ps + m*250 ps, ck180 and ck270 starting high.
* StrongARM-like inputs: bit n (PRBS7, seed 0110101, 32 bits, b0 first) is sampled at T0 + n*62.5 ps
* by slice k = n mod 4, whose P and N SR outputs change then, t_sa later, with the SR latch's edges
* (drivers of its strength, benches/driver.sp), and hold until the slice's next decision. One of them
* carries b[n] (P when b[n-1] = 1, N when b[n-1] = 0: the speculation the ring must resolve), the other
* !b[n]: the pair always disagrees (a sample inside +-h1), so every sel matters, and a sel that changed
* while the latch was closed moves d as soon as the latch opens (clk -> d after the slice's edge): the
* earliest change after a capture. The seed gives each slice at least three such early moves in the
* checked bits (8 to 29). t_sa alternates per slice between 40 ps (late: the slicer's budget, the
* worst for setup) and 15 ps (early: a large input at the fast corner, the worst for the hold of the
* bit before it). e (error bits, a second PRBS7, seed 0011011) changes t_sa after each ck0 edge, from a
* driver of the same strength.
* The deck writes the decisions, e, the clocks and the demux outputs to capture.txt;
* benches/meas_digital.py's capture() reads the demux netlist for the clock edge each input is captured
* on, and gives capture_slack_ps (least of setup and hold slack, each less the flop's own setup or hold
* time at this corner), the byte check demux_ok and the demux's supply current demux_ma; vdd feeds only
* the four mux-latches (the clock buffers and the drivers have the bench's supply vck): mux4_ma is their
* current at 16 Gb/s of PRBS7.
.include header.spice
.include cells.spice
.include levels.spice

Vdd vdd 0 {vdd}
Vdmx vdmx 0 {vdd}
* phases: ideal waveforms through the bench's clock drivers and the clock buffers; the waveforms lead by
* tdl, the driver and buffer's delay at this corner (meas_digital.capture sets it), so that the buffered
* edges land on their times
.param tdl=38p
Vck vck 0 {vdd}
Vg0 g0 0 pulse(0 {vdd} {245p-tdl} 10p 10p 115p 250p)
Vg1 g1 0 pulse(0 {vdd} {307.5p-tdl} 10p 10p 115p 250p)
Vg2 g2 0 pulse({vdd} 0 {245p-tdl} 10p 10p 115p 250p)
Vg3 g3 0 pulse({vdd} 0 {307.5p-tdl} 10p 10p 115p 250p)
xd0 g0 ckin0 vck 0 clkdrv
xd1 g1 ckin1 vck 0 clkdrv
xd2 g2 ckin2 vck 0 clkdrv
xd3 g3 ckin3 vck 0 clkdrv
xb0 ckin0 ck0 vck 0 clkbuf
xb1 ckin1 ck90 vck 0 clkbuf
xb2 ckin2 ck180 vck 0 clkbuf
xb3 ckin3 ck270 vck 0 clkbuf
* each phase's wire (rx.sp) and its StrongARMs' clock pins, as their charge (1.65 fF each at tt; phase 0
* carries the error StrongARM too)
Cw_ck0 ck0 0 {1f*cscale}
Cw_ck90 ck90 0 {1f*cscale}
Cw_ck180 ck180 0 {1f*cscale}
Cw_ck270 ck270 0 {1f*cscale}
Cl_ck0 ck0 0 5f
Cl_ck90 ck90 0 3.3f
Cl_ck180 ck180 0 3.3f
Cl_ck270 ck270 0 3.3f
* bits: 01101011011110110001101001011101
* ebits: 00110110
Vp0 p0g 0 pwl(0.00p 0 275.00p 0 285.00p {vdd} 500.00p {vdd} 510.00p 0 1000.00p 0 1010.00p {vdd}
+ 1275.00p {vdd} 1285.00p 0 1500.00p 0 1510.00p {vdd})
Vn0 n0g 0 pwl(0.00p 0 500.00p 0 510.00p {vdd} 1000.00p {vdd} 1010.00p 0 1275.00p 0 1285.00p {vdd}
+ 1500.00p {vdd} 1510.00p 0)
Vp1 p1g 0 pwl(0.00p 0 1337.50p 0 1347.50p {vdd} 1562.50p {vdd} 1572.50p 0 2062.50p 0 2072.50p {vdd})
Vn1 n1g 0 pwl(0.00p 0 337.50p 0 347.50p {vdd} 1337.50p {vdd} 1347.50p 0 1562.50p 0 1572.50p {vdd}
+ 2062.50p {vdd} 2072.50p 0)
Vp2 p2g 0 pwl(0.00p 0 400.00p 0 410.00p {vdd} 625.00p {vdd} 635.00p 0 900.00p 0 910.00p {vdd}
+ 1125.00p {vdd} 1135.00p 0 1400.00p 0 1410.00p {vdd} 1625.00p {vdd} 1635.00p 0)
Vn2 n2g 0 pwl(0.00p 0 625.00p 0 635.00p {vdd} 900.00p {vdd} 910.00p 0 1125.00p 0 1135.00p {vdd}
+ 1400.00p {vdd} 1410.00p 0 1625.00p 0 1635.00p {vdd})
Vp3 p3g 0 pwl(0.00p 0 687.50p 0 697.50p {vdd} 1462.50p {vdd} 1472.50p 0)
Vn3 n3g 0 pwl(0.00p 0 462.50p 0 472.50p {vdd} 687.50p {vdd} 697.50p 0 1462.50p 0 1472.50p {vdd})
Ve eg 0 pwl(0.00p 0 775.00p 0 785.00p {vdd} 1275.00p {vdd} 1285.00p 0 1500.00p 0 1510.00p {vdd}
+ 2000.00p {vdd} 2010.00p 0)

* the SR latches' outputs and e: drivers of the latch's strength (benches/driver.sp), 10 ps behind
* their waveforms, which lead by as much
xp0 p0g p0 vck 0 srdrv
xn0 n0g n0 vck 0 srdrv
xp1 p1g p1 vck 0 srdrv
xn1 n1g n1 vck 0 srdrv
xp2 p2g p2 vck 0 srdrv
xn2 n2g n2 vck 0 srdrv
xp3 p3g p3 vck 0 srdrv
xn3 n3g n3 vck 0 srdrv
xe eg e vck 0 srdrv

* the ring of mux-latches: (dp dn sel frc fsel clk d db)
xm0 p0 n0 d3 0 0 ck0 d0 d0b vdd 0 mux wire={pair_wire}
xm1 p1 n1 d0 0 0 ck90 d1 d1b vdd 0 mux wire={pair_wire}
xm2 p2 n2 d1 0 0 ck180 d2 d2b vdd 0 mux wire={pair_wire}
xm3 p3 n3 d2 0 0 ck270 d3 d3b vdd 0 mux wire={pair_wire}
* the SR outputs' wires (slice.sp)
Cw_p0 p0 0 {0.15f*cscale*pair_wire}
Cw_n0 n0 0 {0.15f*cscale*pair_wire}
Cw_p1 p1 0 {0.15f*cscale*pair_wire}
Cw_n1 n1 0 {0.15f*cscale*pair_wire}
Cw_p2 p2 0 {0.15f*cscale*pair_wire}
Cw_n2 n2 0 {0.15f*cscale*pair_wire}
Cw_p3 p3 0 {0.15f*cscale*pair_wire}
Cw_n3 n3 0 {0.15f*cscale*pair_wire}
* decision wires (slice.sp) and the summers' tap gates (drain at the summer output, source on the tail)
Vtapd tapd 0 0.5
Vtaps taps 0 0.15
Cw_d0 d0 0 {1f*cscale*pair_wire}
Cw_d0b d0b 0 {1f*cscale*pair_wire}
Cw_d1 d1 0 {1f*cscale*pair_wire}
Cw_d1b d1b 0 {1f*cscale*pair_wire}
Cw_d2 d2 0 {1f*cscale*pair_wire}
Cw_d2b d2b 0 {1f*cscale*pair_wire}
Cw_d3 d3 0 {1f*cscale*pair_wire}
Cw_d3b d3b 0 {1f*cscale*pair_wire}
Nt0a tapd d0 taps 0 nmos_slvt l=21n nfin=20
Nt0b tapd d0b taps 0 nmos_slvt l=21n nfin=20
Nt1a tapd d1 taps 0 nmos_slvt l=21n nfin=20
Nt1b tapd d1b taps 0 nmos_slvt l=21n nfin=20
Nt2a tapd d2 taps 0 nmos_slvt l=21n nfin=20
Nt2b tapd d2b taps 0 nmos_slvt l=21n nfin=20
Nt3a tapd d3 taps 0 nmos_slvt l=21n nfin=20
Nt3b tapd d3b taps 0 nmos_slvt l=21n nfin=20
* e's wire (errslice.sp)
Cw_e e 0 {1f*cscale}

* the demux, on its own supply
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
* largest step 2 ps: against 1 ps at ss_hot, capture slack 22.638 -> 22.634 ps and 18 % less CPU
tran 0.5p 2750p 0 2p
wrdata capture.txt v(d0) v(d1) v(d2) v(d3) v(e) v(ck0) v(ck90) v(ck180) v(ck270) v(clkb) v(clkw) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(eq0) v(eq1)
meas tran idmx avg i(vdmx) from=750p to=2250p
meas tran imux avg i(vdd) from=750p to=2250p
let demux_ma = -1e3*idmx
let mux4_ma = -1e3*imux
echo "demux_ma = $&demux_ma"
echo "mux4_ma = $&mux4_ma"
echo "capture_run_done = 1"
.endc
.end
