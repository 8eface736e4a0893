* summer: the DFE current summer of one Unaroll slice (doc/notes/summer.md)
.subckt summer inp inn outp outn d2 d2b d3 d3b h2s h2_4 h2_3 h2_2 h2_1 h2_0
+ h3s h3_4 h3_3 h3_2 h3_1 h3_0 iref vdd vss

* loads and bleed
Rlp vdd outp {1.1k*rscale}                        $ 182 uA at 0.2 V: gain 1.08, settling with the loads
Rln vdd outn {1.1k*rscale}
NPbp outp og vdd vdd pmos_slvt l=21n nfin=14      $ bleed: 15 to 46 uA at code 0, to 100 at full code
+ asej=1.247e-14 adej=1.247e-14 psej=9.24e-07 pdej=9.24e-07
NPbn outn og vdd vdd pmos_slvt l=21n nfin=14      $ slvt: fewer fins on the outputs than lvt
+ asej=1.247e-14 adej=1.247e-14 psej=9.24e-07 pdej=9.24e-07

* main pair
* lvt, 32 fins: the sources stay 0.087 V up at ss_hot_rlo with the input at 5/7 vdd. An slvt pair lifts them
* further, but then the tails' whole margin over the loads flows in the bleeds, and the gain falls to 0.82.
Nm1 outn inp sp vss nmos_lvt l=21n nfin=32        $ 6.8 uA/fin
+ asej=2.851e-14 adej=2.851e-14 psej=2.112e-06 pdej=2.112e-06
Nm2 outp inn sn vss nmos_lvt l=21n nfin=32
+ asej=2.851e-14 adej=2.851e-14 psej=2.112e-06 pdej=2.112e-06
Rs sp sn {1.25k*rscale}                           $ gm*Rs/2 about 2: gain 1.0 to 1.17 over corners
Ntp sp vb vss vss nmos_lvt l=21n nfin=140         $ the reference diode's density: 218 uA at tt
+ asej=1.247e-13 adej=1.247e-13 psej=9.24e-06 pdej=9.24e-06
Ntn sn vb vss vss nmos_lvt l=21n nfin=140         $ above the loads' current by 15 uA or more
+ asej=1.247e-13 adej=1.247e-13 psej=9.24e-06 pdej=9.24e-06

* tap 2: d[n-2]
* Pair a takes sign 0 (d2 = vdd pulls outp down), pair b sign 1. The tap pairs' gates load the decision nets
* and their drains the outputs, so they are kept small: 4 fins hold t2a at 0.225 V at full code at ss_hot_rlo.
Na2p outp d2 t2a vss nmos_slvt l=21n nfin=4       $ 12 uA/fin at full code
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Na2n outn d2b t2a vss nmos_slvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Nb2p outn d2 t2b vss nmos_slvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Nb2n outp d2b t2b vss nmos_slvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Nsa2 t2a h2sb t2 vss nmos_slvt l=21n nfin=14      $ sign switches, static: 35 mV at full code, ss_hot_rlo
+ asej=1.247e-14 adej=1.247e-14 psej=9.24e-07 pdej=9.24e-07
Nsb2 t2b h2s t2 vss nmos_slvt l=21n nfin=14
+ asej=1.247e-14 adej=1.247e-14 psej=9.24e-07 pdej=9.24e-07
Ni2 h2sb h2s vss vss nmos_lvt l=21n nfin=1        $ sign complement, with a 1 Mohm pull-up
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08
Ri2 vdd h2sb {1Meg*rscale}
* Binary cells, one slvt device a bit at 2 fins a unit, their drains on t2. Each bit's switch sits under its
* cell's resistor, where its gate sees the whole supply (13 mV at full current), and keeps its own capacitance
* off t2: the tap pair's common source moves when a decision switches, and every fin on t2 slows the step.
* The 90 mV on each resistor (gm*R about 2.3) cuts a unit's mismatch from 23 % to about 7 %.
Nc2_4 t2 vb e2_4 vss nmos_slvt l=21n nfin=32      $ 0.8 uA/fin, the reference's slvt density: u = 1.6 uA
+ asej=2.851e-14 adej=2.851e-14 psej=2.112e-06 pdej=2.112e-06
Nc2_3 t2 vb e2_3 vss nmos_slvt l=21n nfin=16
+ asej=1.426e-14 adej=1.426e-14 psej=1.056e-06 pdej=1.056e-06
Nc2_2 t2 vb e2_2 vss nmos_slvt l=21n nfin=8
+ asej=7.128e-15 adej=7.128e-15 psej=5.28e-07 pdej=5.28e-07
Nc2_1 t2 vb e2_1 vss nmos_slvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Nc2_0 t2 vb e2_0 vss nmos_slvt l=21n nfin=2
+ asej=1.782e-15 adej=1.782e-15 psej=1.32e-07 pdej=1.32e-07
Re2_4 e2_4 f2_4 {61k/16*rscale}                   $ 61 kohm / 2^k: binary by resistor ratio
Re2_3 e2_3 f2_3 {61k/8*rscale}                    $ LSB 1.40 mV at tt
Re2_2 e2_2 f2_2 {61k/4*rscale}
Re2_1 e2_1 f2_1 {61k/2*rscale}
Re2_0 e2_0 f2_0 {61k*rscale}
Nw2_4 f2_4 h2_4 vss vss nmos_lvt l=21n nfin=16    $ bit switches, one fin a unit: the same drop on every bit
+ asej=1.426e-14 adej=1.426e-14 psej=1.056e-06 pdej=1.056e-06
Nw2_3 f2_3 h2_3 vss vss nmos_lvt l=21n nfin=8
+ asej=7.128e-15 adej=7.128e-15 psej=5.28e-07 pdej=5.28e-07
Nw2_2 f2_2 h2_2 vss vss nmos_lvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Nw2_1 f2_1 h2_1 vss vss nmos_lvt l=21n nfin=2
+ asej=1.782e-15 adej=1.782e-15 psej=1.32e-07 pdej=1.32e-07
Nw2_0 f2_0 h2_0 vss vss nmos_lvt l=21n nfin=1
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08

* tap 3: d[n-3], as tap 2
Na3p outp d3 t3a vss nmos_slvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Na3n outn d3b t3a vss nmos_slvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Nb3p outn d3 t3b vss nmos_slvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Nb3n outp d3b t3b vss nmos_slvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Nsa3 t3a h3sb t3 vss nmos_slvt l=21n nfin=14
+ asej=1.247e-14 adej=1.247e-14 psej=9.24e-07 pdej=9.24e-07
Nsb3 t3b h3s t3 vss nmos_slvt l=21n nfin=14
+ asej=1.247e-14 adej=1.247e-14 psej=9.24e-07 pdej=9.24e-07
Ni3 h3sb h3s vss vss nmos_lvt l=21n nfin=1
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08
Ri3 vdd h3sb {1Meg*rscale}
Nc3_4 t3 vb e3_4 vss nmos_slvt l=21n nfin=32
+ asej=2.851e-14 adej=2.851e-14 psej=2.112e-06 pdej=2.112e-06
Nc3_3 t3 vb e3_3 vss nmos_slvt l=21n nfin=16
+ asej=1.426e-14 adej=1.426e-14 psej=1.056e-06 pdej=1.056e-06
Nc3_2 t3 vb e3_2 vss nmos_slvt l=21n nfin=8
+ asej=7.128e-15 adej=7.128e-15 psej=5.28e-07 pdej=5.28e-07
Nc3_1 t3 vb e3_1 vss nmos_slvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Nc3_0 t3 vb e3_0 vss nmos_slvt l=21n nfin=2
+ asej=1.782e-15 adej=1.782e-15 psej=1.32e-07 pdej=1.32e-07
Re3_4 e3_4 f3_4 {61k/16*rscale}
Re3_3 e3_3 f3_3 {61k/8*rscale}
Re3_2 e3_2 f3_2 {61k/4*rscale}
Re3_1 e3_1 f3_1 {61k/2*rscale}
Re3_0 e3_0 f3_0 {61k*rscale}
Nw3_4 f3_4 h3_4 vss vss nmos_lvt l=21n nfin=16
+ asej=1.426e-14 adej=1.426e-14 psej=1.056e-06 pdej=1.056e-06
Nw3_3 f3_3 h3_3 vss vss nmos_lvt l=21n nfin=8
+ asej=7.128e-15 adej=7.128e-15 psej=5.28e-07 pdej=5.28e-07
Nw3_2 f3_2 h3_2 vss vss nmos_lvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Nw3_1 f3_1 h3_1 vss vss nmos_lvt l=21n nfin=2
+ asej=1.782e-15 adej=1.782e-15 psej=1.32e-07 pdej=1.32e-07
Nw3_0 f3_0 h3_0 vss vss nmos_lvt l=21n nfin=1
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08

* reference: Vt difference over a resistor, so every current goes as 1/R and the LSB holds in millivolts
NPm1 pm pm vdd vdd pmos_slvt l=21n nfin=8         $ 1:1 mirror, 12.5 uA a branch
+ asej=7.128e-15 adej=7.128e-15 psej=5.28e-07 pdej=5.28e-07
NPm2 vb pm vdd vdd pmos_slvt l=21n nfin=8
+ asej=7.128e-15 adej=7.128e-15 psej=5.28e-07 pdej=5.28e-07
Nrd vb vb vss vss nmos_lvt l=21n nfin=8           $ lvt diode: the main tails' copy
+ asej=7.128e-15 adej=7.128e-15 psej=5.28e-07 pdej=5.28e-07
Nref pm vb er vss nmos_slvt l=21n nfin=16         $ slvt, half the diode's density, 8 units
+ asej=1.426e-14 adej=1.426e-14 psej=1.056e-06 pdej=1.056e-06
Rer er fr {61k/8*rscale}                          $ carries Vgs(lvt) - Vgs(slvt): 90 mV at tt
Nwr fr vdd vss vss nmos_lvt l=21n nfin=8          $ the bit switches' copy, on
+ asej=7.128e-15 adej=7.128e-15 psej=5.28e-07 pdej=5.28e-07
Rsu pm vss {1Meg*rscale}                          $ start-up: 0.45 uA; the tails gain 4 %, the cells nothing

* common-mode servo
Rv1 vdd vr {60k*rscale}                           $ vr = 5/7 vdd, the StrongARMs' threshold level
Rv2 vr vss {150k*rscale}
Rcp outp cm {120k*rscale}                         $ 240 kohm across the outputs: 0.6 % of the gain
Rcn outn cm {120k*rscale}
Nir iref iref vss vss nmos_slvt l=21n nfin=4      $ 20 uA in: the pin at 0.28 to 0.32 V
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Not ot iref vss vss nmos_slvt l=21n nfin=4        $ tail, 0.30 to 0.37 V of drain-source
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
No1 oa cm ot vss nmos_slvt l=21n nfin=32          $ 0.3 uA/fin: the sources sit high, for the tail
+ asej=2.851e-14 adej=2.851e-14 psej=2.112e-06 pdej=2.112e-06
No2 na vr ot vss nmos_slvt l=21n nfin=32          $ 32 fins: 2.1 mV of threshold sigma each
+ asej=2.851e-14 adej=2.851e-14 psej=2.112e-06 pdej=2.112e-06
NPo1 na na vdd vdd pmos_slvt l=21n nfin=32        $ mirror: cm low -> oa high
+ asej=2.851e-14 adej=2.851e-14 psej=2.112e-06 pdej=2.112e-06
NPo2 oa na vdd vdd pmos_slvt l=21n nfin=32
+ asej=2.851e-14 adej=2.851e-14 psej=2.112e-06 pdej=2.112e-06
NPg og oa vdd vdd pmos_slvt l=21n nfin=32         $ gain stage: half of iref at the mirror's density
+ asej=2.851e-14 adej=2.851e-14 psej=2.112e-06 pdej=2.112e-06
NNl og iref vss vss nmos_slvt l=21n nfin=2        $ so oa rests at na; oa high -> og low -> more bleed
+ asej=1.782e-15 adej=1.782e-15 psej=1.32e-07 pdej=1.32e-07
Cm og zn {50f*cscale}                             $ Miller: the loop's dominant pole
Rz zn oa {5k*rscale}                              $ above 1/gm of NPg: the zero in the left half plane

* wire load on every net inside
Cw_sp sp vss {0.15f*cscale}
Cw_sn sn vss {0.15f*cscale}
Cw_t2 t2 vss {0.15f*cscale}
Cw_t2a t2a vss {0.15f*cscale}
Cw_t2b t2b vss {0.15f*cscale}
Cw_t3 t3 vss {0.15f*cscale}
Cw_t3a t3a vss {0.15f*cscale}
Cw_t3b t3b vss {0.15f*cscale}
Cw_h2sb h2sb vss {0.15f*cscale}
Cw_h3sb h3sb vss {0.15f*cscale}
Cw_f2_4 f2_4 vss {0.15f*cscale}
Cw_f2_3 f2_3 vss {0.15f*cscale}
Cw_f2_2 f2_2 vss {0.15f*cscale}
Cw_f2_1 f2_1 vss {0.15f*cscale}
Cw_f2_0 f2_0 vss {0.15f*cscale}
Cw_f3_4 f3_4 vss {0.15f*cscale}
Cw_f3_3 f3_3 vss {0.15f*cscale}
Cw_f3_2 f3_2 vss {0.15f*cscale}
Cw_f3_1 f3_1 vss {0.15f*cscale}
Cw_f3_0 f3_0 vss {0.15f*cscale}
Cw_e2_4 e2_4 vss {0.15f*cscale}
Cw_e2_3 e2_3 vss {0.15f*cscale}
Cw_e2_2 e2_2 vss {0.15f*cscale}
Cw_e2_1 e2_1 vss {0.15f*cscale}
Cw_e2_0 e2_0 vss {0.15f*cscale}
Cw_e3_4 e3_4 vss {0.15f*cscale}
Cw_e3_3 e3_3 vss {0.15f*cscale}
Cw_e3_2 e3_2 vss {0.15f*cscale}
Cw_e3_1 e3_1 vss {0.15f*cscale}
Cw_e3_0 e3_0 vss {0.15f*cscale}
Cw_vb vb vss {0.15f*cscale}
Cw_pm pm vss {0.15f*cscale}
Cw_er er vss {0.15f*cscale}
Cw_fr fr vss {0.15f*cscale}
Cw_vr vr vss {0.15f*cscale}
Cw_ot ot vss {0.15f*cscale}
Cw_cm cm vss {0.15f*cscale}
Cw_na na vss {0.15f*cscale}
Cw_oa oa vss {0.15f*cscale}
Cw_zn zn vss {0.15f*cscale}
Cw_og og vss {0.15f*cscale}
.ends summer
