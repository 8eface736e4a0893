* clkbuf: clock buffer of one 4 GHz phase, two CMOS inverters (doc/notes/digital.md)
.subckt clkbuf ckin ckout vdd vss
* first stage: a fan-out of 4 into the output stage, 10 fins on the clock distribution
N1n ckm ckin vss vss nmos_slvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
N1p ckm ckin vdd vdd pmos_slvt l=21n nfin=6
+ asej=5.346e-15 adej=5.346e-15 psej=3.96e-07 pdej=3.96e-07
* output stage: phase 0's 12 fF (three StrongARMs, the mux-latch's 62-fin clock pin, two flop pins and
* its own junctions) with an 11 ps edge at ss_hot; 12/18 fins gave 13 ps, close to the 15 ps budget.
* The pmos are 1.5 times the nmos, so that rise and fall stay within 1.5 ps of each other.
N2n ckout ckm vss vss nmos_slvt l=21n nfin=16
+ asej=1.426e-14 adej=1.426e-14 psej=1.056e-06 pdej=1.056e-06
N2p ckout ckm vdd vdd pmos_slvt l=21n nfin=24
+ asej=2.138e-14 adej=2.138e-14 psej=1.584e-06 pdej=1.584e-06
Cw_ckm ckm vss {0.15f*cscale}
.ends clkbuf
