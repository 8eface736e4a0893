* trimdac: offset-trim DAC of one StrongARM, sign + 6 bits on thrdac's threshold nodes (doc/notes/slicer.md)
.subckt trimdac s b5 b4 b3 b2 b1 b0 iref thp thn vdd vss

* ---- code buffers ----
* Each code input drives only gates. b5..b2: stage 1 (o = !b) drives node b's resistor, stage 2
* (p = b) node a's; b1 and b0: stage 1 alone drives node b at twice the conductance. Each resistor
* is R/2^j less its stage's on-resistance at tt.
* b5: 8/8 fins (0.14 % of 574 kohm, as thrdac's MSBs); stage 2 CMOS, since a pull-up would draw 12 uA
Ni5n o5 b5 vss vss nmos_lvt l=21n nfin=8
+ asej=7.128e-15 adej=7.128e-15 psej=5.28e-07 pdej=5.28e-07
Ni5p o5 b5 vdd vdd pmos_lvt l=21n nfin=8
+ asej=7.128e-15 adej=7.128e-15 psej=5.28e-07 pdej=5.28e-07
Nq5n p5 o5 vss vss nmos_lvt l=21n nfin=8
+ asej=7.128e-15 adej=7.128e-15 psej=5.28e-07 pdej=5.28e-07
Nq5p p5 o5 vdd vdd pmos_lvt l=21n nfin=8
+ asej=7.128e-15 adej=7.128e-15 psej=5.28e-07 pdej=5.28e-07
* b4: 4/4 fins; stage 2 CMOS (a pull-up would draw 6 uA)
Ni4n o4 b4 vss vss nmos_lvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Ni4p o4 b4 vdd vdd pmos_lvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Nq4n p4 o4 vss vss nmos_lvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Nq4p p4 o4 vdd vdd pmos_lvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
* b3, b2: stage 1 2/2 fins
Ni3n o3 b3 vss vss nmos_lvt l=21n nfin=2
+ asej=1.782e-15 adej=1.782e-15 psej=1.32e-07 pdej=1.32e-07
Ni3p o3 b3 vdd vdd pmos_lvt l=21n nfin=2
+ asej=1.782e-15 adej=1.782e-15 psej=1.32e-07 pdej=1.32e-07
Ni2n o2 b2 vss vss nmos_lvt l=21n nfin=2
+ asej=1.782e-15 adej=1.782e-15 psej=1.32e-07 pdej=1.32e-07
Ni2p o2 b2 vdd vdd pmos_lvt l=21n nfin=2
+ asej=1.782e-15 adej=1.782e-15 psej=1.32e-07 pdej=1.32e-07
* b3, b2 stage 2 and b1, b0: an nmos of 4 fins with a pull-up of a tenth of its resistor (one device,
* as in thrdac): 0.7 to 3 uA while the nmos is on, each step about 1.3 % short of its weight
Nq3n p3 o3 vss vss nmos_lvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Rpq3 vdd p3 {229.79k*rscale}
Nq2n p2 o2 vss vss nmos_lvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Rpq2 vdd p2 {459.57k*rscale}
Ni1n o1 b1 vss vss nmos_lvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Rpu1 vdd o1 {459.57k*rscale}
Ni0n o0 b0 vss vss nmos_lvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Rpu0 vdd o0 {919.15k*rscale}

* ---- node a: the code (b5..b2), from stage 2; R = 18.383 Mohm a unit ----
Ra5 p5 a {573.67k*rscale}
Ra4 p4 a {1.1473Meg*rscale}
Ra3 p3 a {2.2966Meg*rscale}
Ra2 p2 a {4.5944Meg*rscale}
* fixed: a = 5/7 vdd + 6.2e-3 vdd (4.3 mV) at code 0, so that the common mode is centred over
* b1 b0 = 00..11 (they pull node b down by up to 1.5 codes of common mode); 76 kohm in all
Rav vdd a {105.49k*rscale}
Ras a vss {2.4155Meg*rscale}

* ---- node b: the inverted code, from stage 1 ----
Rb5 o5 b {573.67k*rscale}
Rb4 o4 b {1.1473Meg*rscale}
Rb3 o3 b {2.2948Meg*rscale}
Rb2 o2 b {4.5926Meg*rscale}
* b1 and b0 at twice the conductance: node b alone carries their whole step
Rb1 o1 b {4.5944Meg*rscale}
Rb0 o0 b {9.1902Meg*rscale}
* fixed: b = a at code 0 (all stage-1 outputs high)
Rbv vdd b {168.95k*rscale}
Rbs b vss {271.9k*rscale}

* ---- sign: as in thrdac ----
Nsb sb s vss vss nmos_lvt l=21n nfin=1
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08
Rsb vdd sb {1Meg*rscale}
* PMOS switches, lvt 6 fins: 1.8 kohm at tt, 2.6 kohm at ss 105 C in series with 76 kohm; an off one
* leaks under 10 nA, 0.1 mV on the nodes
Nsap thp s a vdd pmos_lvt l=21n nfin=6
+ asej=5.346e-15 adej=5.346e-15 psej=3.96e-07 pdej=3.96e-07
Nsbn thn s b vdd pmos_lvt l=21n nfin=6
+ asej=5.346e-15 adej=5.346e-15 psej=3.96e-07 pdej=3.96e-07
Nsan thn sb a vdd pmos_lvt l=21n nfin=6
+ asej=5.346e-15 adej=5.346e-15 psej=3.96e-07 pdej=3.96e-07
Nsbp thp sb b vdd pmos_lvt l=21n nfin=6
+ asej=5.346e-15 adej=5.346e-15 psej=3.96e-07 pdej=3.96e-07

* iref is not used; a resistor to vss keeps the port defined if a bench leaves it open
Rir iref vss {10k*rscale}

* wires on every net inside
Cw_a a vss {0.15f*cscale}
Cw_b b vss {0.15f*cscale}
Cw_sb sb vss {0.15f*cscale}
Cw_o5 o5 vss {0.15f*cscale}
Cw_o4 o4 vss {0.15f*cscale}
Cw_o3 o3 vss {0.15f*cscale}
Cw_o2 o2 vss {0.15f*cscale}
Cw_o1 o1 vss {0.15f*cscale}
Cw_o0 o0 vss {0.15f*cscale}
Cw_p5 p5 vss {0.15f*cscale}
Cw_p4 p4 vss {0.15f*cscale}
Cw_p3 p3 vss {0.15f*cscale}
Cw_p2 p2 vss {0.15f*cscale}
.ends trimdac
