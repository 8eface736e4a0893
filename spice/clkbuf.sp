* clkbuf: the clock buffer of one 4 GHz phase of the Unaroll receiver (four in rx, one per phase).
*
* A non-inverting chain of two CMOS inverters from the bench's rail-to-rail phase (10 to 15 ps edges) to
* the phase's clock net, which carries (rx.sp, slice.sp, errslice.sp, demux.sp):
*   two StrongARM clocks (each a 20-fin nmos_slvt tail and four 2-fin pmos_slvt precharge gates),
*   phase 0 also the error StrongARM's,
*   one mux-latch clk (its 10/4-fin clkb inverter and its 13-fin clocked nmos),
*   two demux flops' clock or complement-clock pins on every phase (ck0 and ck180: xc0 and xe1; ck90
*   and ck270: xc1 and xdivb), each pin one pass device of the flop's master (1 fin, 2 on xdivb) and
*   one of its slave (2 fins), and 1 fF*cscale of wire (in rx.sp): somewhat under the 8 fF that the
*   first design's loads came to.
* Four devices, the fewest a non-inverting chain has (the second round cut the mux's and the demux's
* clock pins, not this buffer).
* Target: 20-80 % edge <= 15 ps at these loads at every corner (benches/clkbuf.sp, phase 0, the heaviest).
* Both inverters are slvt (the slow corners run at 0.665 V); the pmos are 1.5x the nmos for equal edges.
* The clock's duty cycle matters (the StrongARMs evaluate for the high half, the demux's flops take the
* opposite phase as their complement clock), so rise and fall are kept within about 2 ps of each other.
* The inside net carries 0.15 fF*cscale; the output's wire is in rx.sp.
.subckt clkbuf ckin ckout vdd vss
N1n ckm ckin vss vss nmos_slvt l=21n nfin=3         $ first stage: a fan-out of 4 into the output stage,
+ asej=2.673e-15 adej=2.673e-15 psej=1.98e-07 pdej=1.98e-07
N1p ckm ckin vdd vdd pmos_slvt l=21n nfin=5         $   and a light load (8 fins) on the bench's phase
+ asej=4.455e-15 adej=4.455e-15 psej=3.3e-07 pdej=3.3e-07
N2n ckout ckm vss vss nmos_slvt l=21n nfin=12       $ output stage: 8 fF with a 10 to 12 ps edge at
+ asej=1.069e-14 adej=1.069e-14 psej=7.92e-07 pdej=7.92e-07
N2p ckout ckm vdd vdd pmos_slvt l=21n nfin=18       $   ss_hot (16/24 fins: 9 ps for 5 % more supply)
+ asej=1.604e-14 adej=1.604e-14 psej=1.188e-06 pdej=1.188e-06
Cw_ckm ckm vss {0.15f*cscale}
.ends clkbuf
