* thrdac: threshold DAC of one StrongARM, a resistive sign-magnitude DAC on thp/thn (doc/notes/slicer.md)
.subckt thrdac s b7 b6 b5 b4 b3 b2 b1 b0 iref thp thn vdd vss

* ---- code buffers ----
* Each code input drives only gates: stage 1 (o = !b) drives node b's resistor and stage 2, stage 2
* (p = b) drives node a's. Both are lvt, each resistor is R/2^j less its stage's on-resistance at tt,
* and the on-resistance is 0.1 to 0.15 % of the resistor on b7..b4: at code 0 a's bits are all low and
* b's all high, so on-resistances, which do not follow rscale, shift a and b apart; at 0.5 % (a quarter
* of these fins) the code-0 threshold moved by 0.76 mV from tt to ss_hot_rlo at the nodes, now 0.21.
* b7: 64 n / 96 p fins, 0.08 kohm at tt
Ni7n o7 b7 vss vss nmos_lvt l=21n nfin=64
+ asej=5.702e-14 adej=5.702e-14 psej=4.224e-06 pdej=4.224e-06
Ni7p o7 b7 vdd vdd pmos_lvt l=21n nfin=96
+ asej=8.554e-14 adej=8.554e-14 psej=6.336e-06 pdej=6.336e-06
Nq7n p7 o7 vss vss nmos_lvt l=21n nfin=64
+ asej=5.702e-14 adej=5.702e-14 psej=4.224e-06 pdej=4.224e-06
Nq7p p7 o7 vdd vdd pmos_lvt l=21n nfin=96
+ asej=8.554e-14 adej=8.554e-14 psej=6.336e-06 pdej=6.336e-06
* b6..b4: half the fins a bit down
Ni6n o6 b6 vss vss nmos_lvt l=21n nfin=32
+ asej=2.851e-14 adej=2.851e-14 psej=2.112e-06 pdej=2.112e-06
Ni6p o6 b6 vdd vdd pmos_lvt l=21n nfin=48
+ asej=4.277e-14 adej=4.277e-14 psej=3.168e-06 pdej=3.168e-06
Nq6n p6 o6 vss vss nmos_lvt l=21n nfin=32
+ asej=2.851e-14 adej=2.851e-14 psej=2.112e-06 pdej=2.112e-06
Nq6p p6 o6 vdd vdd pmos_lvt l=21n nfin=48
+ asej=4.277e-14 adej=4.277e-14 psej=3.168e-06 pdej=3.168e-06
Ni5n o5 b5 vss vss nmos_lvt l=21n nfin=16
+ asej=1.426e-14 adej=1.426e-14 psej=1.056e-06 pdej=1.056e-06
Ni5p o5 b5 vdd vdd pmos_lvt l=21n nfin=24
+ asej=2.138e-14 adej=2.138e-14 psej=1.584e-06 pdej=1.584e-06
Nq5n p5 o5 vss vss nmos_lvt l=21n nfin=16
+ asej=1.426e-14 adej=1.426e-14 psej=1.056e-06 pdej=1.056e-06
Nq5p p5 o5 vdd vdd pmos_lvt l=21n nfin=24
+ asej=2.138e-14 adej=2.138e-14 psej=1.584e-06 pdej=1.584e-06
Ni4n o4 b4 vss vss nmos_lvt l=21n nfin=8
+ asej=7.128e-15 adej=7.128e-15 psej=5.28e-07 pdej=5.28e-07
Ni4p o4 b4 vdd vdd pmos_lvt l=21n nfin=12
+ asej=1.069e-14 adej=1.069e-14 psej=7.92e-07 pdej=7.92e-07
Nq4n p4 o4 vss vss nmos_lvt l=21n nfin=8
+ asej=7.128e-15 adej=7.128e-15 psej=5.28e-07 pdej=5.28e-07
Nq4p p4 o4 vdd vdd pmos_lvt l=21n nfin=12
+ asej=1.069e-14 adej=1.069e-14 psej=7.92e-07 pdej=7.92e-07
* b3: 3/6 fins, 0.2 % of its resistor
Ni3n o3 b3 vss vss nmos_lvt l=21n nfin=3
+ asej=2.673e-15 adej=2.673e-15 psej=1.98e-07 pdej=1.98e-07
Ni3p o3 b3 vdd vdd pmos_lvt l=21n nfin=6
+ asej=5.346e-15 adej=5.346e-15 psej=3.96e-07 pdej=3.96e-07
Nq3n p3 o3 vss vss nmos_lvt l=21n nfin=3
+ asej=2.673e-15 adej=2.673e-15 psej=1.98e-07 pdej=1.98e-07
Nq3p p3 o3 vdd vdd pmos_lvt l=21n nfin=6
+ asej=5.346e-15 adej=5.346e-15 psej=3.96e-07 pdej=3.96e-07
* b2, b1: stage 1 3/3 fins (0.05 to 0.1 %)
Ni2n o2 b2 vss vss nmos_lvt l=21n nfin=3
+ asej=2.673e-15 adej=2.673e-15 psej=1.98e-07 pdej=1.98e-07
Ni2p o2 b2 vdd vdd pmos_lvt l=21n nfin=3
+ asej=2.673e-15 adej=2.673e-15 psej=1.98e-07 pdej=1.98e-07
Ni1n o1 b1 vss vss nmos_lvt l=21n nfin=3
+ asej=2.673e-15 adej=2.673e-15 psej=1.98e-07 pdej=1.98e-07
Ni1p o1 b1 vdd vdd pmos_lvt l=21n nfin=3
+ asej=2.673e-15 adej=2.673e-15 psej=1.98e-07 pdej=1.98e-07
* b2..b0 stage 2, and b0's stage 1: an nmos with a pull-up of a tenth of its resistor, one device
* instead of two. With the nmos off the branch is R + R/10 to vdd, so each of these steps comes out
* about 1.3 % short of its weight (0.03 mV on b0). Each pull-up draws 0.8 to 3.3 uA while its nmos is
* on; the larger bits would draw 6 to 105 uA, so they keep CMOS stages. 4 fins keep the low level at
* 0.3 % of vdd (b0's stage 1, 1 fin, drives node b only through 8.5 Mohm).
Nq2n p2 o2 vss vss nmos_lvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Rpq2 vdd p2 {213.62k*rscale}
Nq1n p1 o1 vss vss nmos_lvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Rpq1 vdd p1 {427.25k*rscale}
Ni0n o0 b0 vss vss nmos_lvt l=21n nfin=1
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08
Rpu0 vdd o0 {854.5k*rscale}
Nq0n p0 o0 vss vss nmos_lvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Rpq0 vdd p0 {854.5k*rscale}

* ---- node a: the code, from stage 2 ----
* R = 8.545 Mohm a unit: 2*vdd*(g/G) = 2.1065e-3 vdd open-circuit; trimdac's 78 kohm on the outputs
* takes 10.8 % of it, leaving U = 1.879e-3 vdd (k*U = 2.00 mV at tt)
Ra7 p7 a {66.68k*rscale}
Ra6 p6 a {133.36k*rscale}
Ra5 p5 a {266.71k*rscale}
Ra4 p4 a {533.43k*rscale}
Ra3 p3 a {1.0666Meg*rscale}
Ra2 p2 a {2.1349Meg*rscale}
Ra1 p1 a {4.2712Meg*rscale}
Ra0 p0 a {8.5437Meg*rscale}
* fixed: 5/7 of G to vdd (a = 5/7 vdd at code 0), the rest of 9 kohm to vss. a reaches 0.983 vdd at
* code 255 (the bits hold 26.9 % of G), so U could grow at most 1.7 % before a hit vdd
Rav vdd a {12.6k*rscale}
Ras a vss {525.23k*rscale}

* ---- node b: the inverted code, from stage 1 ----
Rb7 o7 b {66.68k*rscale}
Rb6 o6 b {133.36k*rscale}
Rb5 o5 b {266.71k*rscale}
Rb4 o4 b {533.43k*rscale}
Rb3 o3 b {1.0666Meg*rscale}
Rb2 o2 b {2.1342Meg*rscale}
Rb1 o1 b {4.2705Meg*rscale}
Rb0 o0 b {8.5397Meg*rscale}
* fixed: b = 5/7 vdd at code 0 (all stage-1 outputs high), 9 kohm in all; b falls to 0.446 vdd at 255
Rbv vdd b {20.193k*rscale}
Rbs b vss {31.5k*rscale}

* ---- sign ----
* sb = !s: an nmos and a 1 Mohm pull-up (two gates only; 0.7 uA while s = 1)
Nsb sb s vss vss nmos_lvt l=21n nfin=1
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08
Rsb vdd sb {1Meg*rscale}
* four PMOS switches, lvt 24 fins: every node they pass sits between 0.3 V and vdd, where a PMOS with
* its gate at 0 conducts (an nmos would be off at the top codes): 0.45 kohm at tt, 0.65 kohm at ss 105 C
* at mid-level, 2 kohm at 0.3 V. lvt because an off switch (up to 0.35 V across at the top code) leaks
* 1.5 nA a fin at ss 105 C, 0.3 mV on 9 kohm; slvt would leak six times as much.
Nsap thp s a vdd pmos_lvt l=21n nfin=24
+ asej=2.138e-14 adej=2.138e-14 psej=1.584e-06 pdej=1.584e-06
Nsbn thn s b vdd pmos_lvt l=21n nfin=24
+ asej=2.138e-14 adej=2.138e-14 psej=1.584e-06 pdej=1.584e-06
Nsan thn sb a vdd pmos_lvt l=21n nfin=24
+ asej=2.138e-14 adej=2.138e-14 psej=1.584e-06 pdej=1.584e-06
Nsbp thp sb b vdd pmos_lvt l=21n nfin=24
+ asej=2.138e-14 adej=2.138e-14 psej=1.584e-06 pdej=1.584e-06

* ---- outputs ----
* 40 fF holds thp/thn against the StrongARM's kickback and keeps their kT/C noise at 0.32 mV a node
* (0.7 mV rms at the slicer input after k)
Cp thp vss {40f*cscale}
Cn thn vss {40f*cscale}

* iref is not used; a resistor to vss keeps the port defined if a bench leaves it open
Rir iref vss {10k*rscale}

* wires on every net inside
Cw_a a vss {0.15f*cscale}
Cw_b b vss {0.15f*cscale}
Cw_sb sb vss {0.15f*cscale}
Cw_o7 o7 vss {0.15f*cscale}
Cw_o6 o6 vss {0.15f*cscale}
Cw_o5 o5 vss {0.15f*cscale}
Cw_o4 o4 vss {0.15f*cscale}
Cw_o3 o3 vss {0.15f*cscale}
Cw_o2 o2 vss {0.15f*cscale}
Cw_o1 o1 vss {0.15f*cscale}
Cw_o0 o0 vss {0.15f*cscale}
Cw_p7 p7 vss {0.15f*cscale}
Cw_p6 p6 vss {0.15f*cscale}
Cw_p5 p5 vss {0.15f*cscale}
Cw_p4 p4 vss {0.15f*cscale}
Cw_p3 p3 vss {0.15f*cscale}
Cw_p2 p2 vss {0.15f*cscale}
Cw_p1 p1 vss {0.15f*cscale}
Cw_p0 p0 vss {0.15f*cscale}
.ends thrdac
