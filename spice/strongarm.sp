* strongarm: the StrongARM slicer of the Unaroll receiver, with its threshold pair and SR latch.
*
*   outp = 1 when (inp - inn) > thr,  thr = k*(thp - thn) + offset,  k = 1.52 (fin ratio 12/8 = 1.5)
*
* Rising clk evaluates (125 ps), low clk resets (125 ps); the SR latch holds the decision meanwhile.
*
* Structure (NMOS input, 4 GHz):
*   tail Nt (clk) -> node cs -> main pair (inp, inn) and threshold pair (thn, thp) in parallel, drains
*   xa / xb -> cross-coupled NMOS (sources xa/xb) -> cross-coupled PMOS to vdd at ra / rb.
*   Precharge PMOS hold ra, rb, xa, xb at vdd while clk is low, so every decision starts from the same
*   state. When inp wins, xa and then ra fall.
*   ra/rb drive two equal inverters (ia, ib); ia high sets outp = 1 through a cross-coupled inverter pair
*   (an nmos pulls outn down), ib high resets it. Through the reset both inverters sit at one state
*   whatever the latch holds, so the decision carries no memory of the last one (< 0.1 mV).
*
* Threshold: the threshold pair (Ntha on side a with gate thn, Nthb on side b with gate thp) shares the
*   main pair's drains and tail, so side a carries I(inp) + I(thn) and side b I(inn) + I(thp): the
*   decision flips where I(inp) - I(inn) = I(thp) - I(thn), thr = 1.5*(thp - thn) while both pairs sit
*   at one common mode. The common modes must match: each decision starts with cs still high (it
*   charged to about 0.38 V through the pairs during the reset), with the pairs in subthreshold, where
*   their current ratio goes exponentially with the gate difference: a 25 mV lower thp/thn common mode
*   gave k = 1.27 instead of 1.52. thrdac therefore sets thp/thn at the summer's 5/7 vdd (a resistor
*   ratio).
*   Both pairs are nmos_slvt (Id nearly linear in Vgs above 0.33 V once cs is down). The ratio is 1.5:
*   thp - thn can swing at most 2 x (vdd - 5/7 vdd) = 0.38 V at 0.665 V, and the error threshold's top
*   code must reach >= 300 mV with h1's LSB >= 1.6 mV (255 x 1.4 mV x 1.5 = 0.54 V at the top); a
*   larger ratio would cost more offset (the threshold pair's mismatch counts k times) and more of the
*   pairs' common-mode current, which slows the decision.
*
* Sizes are for the slow corners (ss, 0.665 V, 0 and 105 C): clk 50 % to SR output 50 % <= 40 ps for
* a 10 mV input with one mux input (dp: AOI22 gate, nmos_lvt 2 + pmos_lvt 2 fins) and the slice's
* 0.15 fF on each output (26 ps at ss_hot, 30 ps for 1 mV, 33 ps at pair_wire = 2; benches/slicer_clkq.sp).
* Every net inside carries {0.15f*cscale*wire}: wire = pair_wire for the speculative pairs, 1 for the
* error slicer (doc/interfaces.md). The input, threshold and clock nets' wires are in the level above.
.subckt strongarm inp inn clk outp outn thp thn vdd vss wire=1

* tail: slvt, fully on within the clock's 18 ps edge at 0.665 V; 20 fins pull cs down fast at the start
* of the decision (the pairs leave subthreshold sooner: faster and less common-mode sensitive)
Nt cs clk vss vss nmos_slvt l=21n nfin=20
+ asej=1.782e-14 adej=1.782e-14 psej=1.32e-06 pdej=1.32e-06

* main pair: 8 fins slvt at the summer's 0.475 to 0.525 V; offset 12/sqrt(8) = 4.2 mV sigma; loads the
* summer with about 1 fF per side. The StrongARM's whole offset is 13.7 mV rms at tt, 14.6 at ss_hot_rlo
* (16 fixed seeds on its devices; per device and sigma: the main pair 4.1, the threshold pair 5.3, the
* latch NMOS 4.9, the latch and precharge PMOS 1.5 to 1.9 mV); the trim reaches 56.9 mV at the least
Nina xa inp cs vss nmos_slvt l=21n nfin=8
+ asej=7.128e-15 adej=7.128e-15 psej=5.28e-07 pdej=5.28e-07
Ninb xb inn cs vss nmos_slvt l=21n nfin=8
+ asej=7.128e-15 adej=7.128e-15 psej=5.28e-07 pdej=5.28e-07

* threshold pair: 12 fins = 1.5 x the main pair (k), same flavour and common mode; its offset counts
* k times: 1.5 x 12/sqrt(12) = 5.2 mV sigma
Ntha xa thn cs vss nmos_slvt l=21n nfin=12
+ asej=1.069e-14 adej=1.069e-14 psej=7.92e-07 pdej=7.92e-07
Nthb xb thp cs vss nmos_slvt l=21n nfin=12
+ asej=1.069e-14 adej=1.069e-14 psej=7.92e-07 pdej=7.92e-07

* cross-coupled NMOS: 12 fins slvt. Their mismatch reaches the input almost undivided (the two pairs'
* common-mode current empties xa/xb fast, so the gain before regeneration is low): at 6 fins each one
* gave 6.8 mV of input offset per sigma, at 12 fins 4.9 mV; their gm against ra/rb's load sets the
* regeneration (4 fins were 1.5 ps slower than 6, 12 no slower with the pmos at 4)
Nla ra rb xa vss nmos_slvt l=21n nfin=12
+ asej=1.069e-14 adej=1.069e-14 psej=7.92e-07 pdej=7.92e-07
Nlb rb ra xb vss nmos_slvt l=21n nfin=12
+ asej=1.069e-14 adej=1.069e-14 psej=7.92e-07 pdej=7.92e-07

* cross-coupled PMOS: 4 fins slvt restore the losing side to vdd against the 12-fin NMOS and carry the
* 1 mV decisions through (1 mV clk-q 6 ps faster than 2 fins with the 12-fin NMOS); 1.9 mV offset/sigma
Npa ra rb vdd vdd pmos_slvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Npb rb ra vdd vdd pmos_slvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07

* precharge: 2 fins each reset ra/rb and xa/xb to vdd well within the 125 ps reset at ss (1 fin: +0.5 ps
* in the decision, less margin in the reset)
Npra ra clk vdd vdd pmos_slvt l=21n nfin=2
+ asej=1.782e-15 adej=1.782e-15 psej=1.32e-07 pdej=1.32e-07
Nprb rb clk vdd vdd pmos_slvt l=21n nfin=2
+ asej=1.782e-15 adej=1.782e-15 psej=1.32e-07 pdej=1.32e-07
Npxa xa clk vdd vdd pmos_slvt l=21n nfin=2
+ asej=1.782e-15 adej=1.782e-15 psej=1.32e-07 pdej=1.32e-07
Npxb xb clk vdd vdd pmos_slvt l=21n nfin=2
+ asej=1.782e-15 adej=1.782e-15 psej=1.32e-07 pdej=1.32e-07

* buffers: ra/rb drive only these equal inverters. A latch gate on ra/rb directly (a NAND SR latch)
* loaded them by its held state: +-0.7 mV of memory from one decision to the next. pmos 4 fins for
* ia/ib's rise (the latch's set/reset gates, 6 fins)
Nian ia ra vss vss nmos_lvt l=21n nfin=2
+ asej=1.782e-15 adej=1.782e-15 psej=1.32e-07 pdej=1.32e-07
Niap ia ra vdd vdd pmos_lvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Nibn ib rb vss vss nmos_lvt l=21n nfin=2
+ asej=1.782e-15 adej=1.782e-15 psej=1.32e-07 pdej=1.32e-07
Nibp ib rb vdd vdd pmos_lvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07

* SR latch: cross-coupled inverters (outp, outn) set by an nmos on outn (gate ia) and reset by one on
* outp (gate ib), both off through the reset, when the pair holds the decision. Set/reset 6 fins
* overpower the holding pmos (3 fins) at every corner; 3 and 6 against 2 and 4 make the second output's
* edge (outp rising after outn falls) 2 ps faster. A latch of two NOR2 was 7 ps slower.
Nlpp outp outn vdd vdd pmos_lvt l=21n nfin=3
+ asej=2.673e-15 adej=2.673e-15 psej=1.98e-07 pdej=1.98e-07
Nlpn outp outn vss vss nmos_lvt l=21n nfin=1
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08
Nlnp outn outp vdd vdd pmos_lvt l=21n nfin=3
+ asej=2.673e-15 adej=2.673e-15 psej=1.98e-07 pdej=1.98e-07
Nlnn outn outp vss vss nmos_lvt l=21n nfin=1
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08
Nset outn ia vss vss nmos_lvt l=21n nfin=6
+ asej=5.346e-15 adej=5.346e-15 psej=3.96e-07 pdej=3.96e-07
Nrst outp ib vss vss nmos_lvt l=21n nfin=6
+ asej=5.346e-15 adej=5.346e-15 psej=3.96e-07 pdej=3.96e-07

* wires on every net inside
Cw_cs cs vss {0.15f*cscale*wire}
Cw_xa xa vss {0.15f*cscale*wire}
Cw_xb xb vss {0.15f*cscale*wire}
Cw_ra ra vss {0.15f*cscale*wire}
Cw_rb rb vss {0.15f*cscale*wire}
Cw_ia ia vss {0.15f*cscale*wire}
Cw_ib ib vss {0.15f*cscale*wire}
Cw_outp outp vss {0.15f*cscale*wire}
Cw_outn outn vss {0.15f*cscale*wire}
.ends strongarm
