* strongarm: StrongARM slicer with a threshold pair and an SR output latch (doc/notes/slicer.md)
.subckt strongarm inp inn clk outp outn thp thn vdd vss wire=1 wbn=3 wbp=5

* tail: slvt, fully on within the clock buffer's edge at 0.665 V; 20 fins pull cs down fast at the start
* of the decision, so the pairs leave subthreshold sooner (faster and less common-mode sensitive)
Nt cs clk vss vss nmos_slvt l=21n nfin=20
+ asej=1.782e-14 adej=1.782e-14 psej=1.32e-06 pdej=1.32e-06

* main pair: 8 fins slvt at the summer's 0.475 to 0.525 V; 12/sqrt(8) = 4.2 mV of offset a device, and
* about 1 fF on each summer output
Nina xa inp cs vss nmos_slvt l=21n nfin=8
+ asej=7.128e-15 adej=7.128e-15 psej=5.28e-07 pdej=5.28e-07
Ninb xb inn cs vss nmos_slvt l=21n nfin=8
+ asej=7.128e-15 adej=7.128e-15 psej=5.28e-07 pdej=5.28e-07

* threshold pair: 12 fins, 1.5 x the main pair (k), same flavour and common mode; its offset counts
* k times: 1.5 x 12/sqrt(12) = 5.2 mV
Ntha xa thn cs vss nmos_slvt l=21n nfin=12
+ asej=1.069e-14 adej=1.069e-14 psej=7.92e-07 pdej=7.92e-07
Nthb xb thp cs vss nmos_slvt l=21n nfin=12
+ asej=1.069e-14 adej=1.069e-14 psej=7.92e-07 pdej=7.92e-07

* cross-coupled NMOS: 12 fins slvt. Their mismatch reaches the input almost undivided: 6.8 mV a sigma at
* 6 fins, 4.9 mV at 12. Their gm against ra/rb's load sets the regeneration (4 fins were 1.5 ps slower
* than 6; 12 no slower with the pmos at 4)
Nla ra rb xa vss nmos_slvt l=21n nfin=12
+ asej=1.069e-14 adej=1.069e-14 psej=7.92e-07 pdej=7.92e-07
Nlb rb ra xb vss nmos_slvt l=21n nfin=12
+ asej=1.069e-14 adej=1.069e-14 psej=7.92e-07 pdej=7.92e-07

* cross-coupled PMOS: 4 fins slvt restore the losing side to vdd against the 12-fin NMOS and carry 1 mV
* decisions through (6 ps faster than 2 fins); 1.9 mV of offset a sigma
Npa ra rb vdd vdd pmos_slvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Npb rb ra vdd vdd pmos_slvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07

* precharge: 2 fins each reset ra, rb, xa and xb to vdd well within the 125 ps reset at ss (1 fin cost
* 0.5 ps in the decision and reset margin)
Npra ra clk vdd vdd pmos_slvt l=21n nfin=2
+ asej=1.782e-15 adej=1.782e-15 psej=1.32e-07 pdej=1.32e-07
Nprb rb clk vdd vdd pmos_slvt l=21n nfin=2
+ asej=1.782e-15 adej=1.782e-15 psej=1.32e-07 pdej=1.32e-07
Npxa xa clk vdd vdd pmos_slvt l=21n nfin=2
+ asej=1.782e-15 adej=1.782e-15 psej=1.32e-07 pdej=1.32e-07
Npxb xb clk vdd vdd pmos_slvt l=21n nfin=2
+ asej=1.782e-15 adej=1.782e-15 psej=1.32e-07 pdej=1.32e-07

* buffers: ra/rb drive only these equal inverters, which every reset returns to one state, so the
* decision carries no memory of the last (a latch gate on ra/rb gave +-0.7 mV of it). slvt 3/5 fins
* (wbn/wbp) for the speculative pairs: ia/ib's rise into the 8-fin set/reset gates is in the
* clock-to-output path (lvt 2/4 fins: 2 ps slower at ss_hot). A decision near the threshold holds ra
* and rb together at their balance, 0.29 V at ss_hot_rlo, where 3/5-fin inverters are both half high
* and set and reset the latch together; the error slicer, which decides at the signal's own level,
* takes 3/2 fins (errslice.sp), whose threshold lies below that balance (6/3 fins stalled ngspice's
* transient at a reset at tt with 2 ps steps, as did every nmos of 4 fins or more)
Nian ia ra vss vss nmos_slvt l=21n nfin={wbn}
+ asej={wbn*8.91e-16} adej={wbn*8.91e-16} psej={wbn*6.6e-08} pdej={wbn*6.6e-08}
Niap ia ra vdd vdd pmos_slvt l=21n nfin={wbp}
+ asej={wbp*8.91e-16} adej={wbp*8.91e-16} psej={wbp*6.6e-08} pdej={wbp*6.6e-08}
Nibn ib rb vss vss nmos_slvt l=21n nfin={wbn}
+ asej={wbn*8.91e-16} adej={wbn*8.91e-16} psej={wbn*6.6e-08} pdej={wbn*6.6e-08}
Nibp ib rb vdd vdd pmos_slvt l=21n nfin={wbp}
+ asej={wbp*8.91e-16} adej={wbp*8.91e-16} psej={wbp*6.6e-08} pdej={wbp*6.6e-08}

* SR latch: cross-coupled inverters (outp, outn), set by an nmos on outn (gate ia) and reset by one on
* outp (gate ib), both off through the reset, when the latch holds the decision. slvt throughout: the
* second output's edge (outp rising through its 4-fin pmos once outn has fallen) is the slowest step
* of the decision, and with the mux's 5/5-fin input inverter on outp the lvt latch (3-fin pmos, 6-fin
* set/reset) took 3.7 ps more at ss_hot. Set/reset 8 fins overpower the holding pmos (4) at every corner.
Nlpp outp outn vdd vdd pmos_slvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Nlpn outp outn vss vss nmos_slvt l=21n nfin=1
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08
Nlnp outn outp vdd vdd pmos_slvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Nlnn outn outp vss vss nmos_slvt l=21n nfin=1
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08
Nset outn ia vss vss nmos_slvt l=21n nfin=8
+ asej=7.128e-15 adej=7.128e-15 psej=5.28e-07 pdej=5.28e-07
Nrst outp ib vss vss nmos_slvt l=21n nfin=8
+ asej=7.128e-15 adej=7.128e-15 psej=5.28e-07 pdej=5.28e-07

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
