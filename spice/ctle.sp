* ctle: continuous-time linear equaliser of the Unaroll receiver (doc/notes/ctle.md)
.subckt ctle inp inn outp outn c2 c1 c0 cal vcm iref vdd vss

* calibration switches
Ninvn calb cal vss vss nmos_rvt l=21n nfin=2        $ calb: static, a minimum inverter
+ asej=1.782e-15 adej=1.782e-15 psej=1.32e-07 pdej=1.32e-07
Ninvp calb cal vdd vdd pmos_rvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
* Series pass gates, pad to gate, on when cal = 0. At 0.5 V the PMOS carries them (|Vgs| 0.5 V against 0.2 V
* for the NMOS): 48 fins give 180 ohm, a 44 GHz pole with the 20 fF the pad sees at 8 GHz. Larger ones only
* add pad capacitance.
Nsep inp cal gp vdd pmos_slvt l=21n nfin=48
+ asej=4.277e-14 adej=4.277e-14 psej=3.168e-06 pdej=3.168e-06
Nsen inp calb gp vss nmos_slvt l=21n nfin=8
+ asej=7.128e-15 adej=7.128e-15 psej=5.28e-07 pdej=5.28e-07
Nsnp inn cal gn vdd pmos_slvt l=21n nfin=48
+ asej=4.277e-14 adej=4.277e-14 psej=3.168e-06 pdej=3.168e-06
Nsnn inn calb gn vss nmos_slvt l=21n nfin=8
+ asej=7.128e-15 adej=7.128e-15 psej=5.28e-07 pdej=5.28e-07
* Gate ties, on when cal = vdd: each gate to vcm and the gates to each other, 1 kohm each, so what leaks
* through the open pass gates' 0.4 fF is shunted and left common mode. Off, they add 0.3 fF to each gate.
Ntpp gp calb vcm vdd pmos_slvt l=21n nfin=8
+ asej=7.128e-15 adej=7.128e-15 psej=5.28e-07 pdej=5.28e-07
Ntpn gp cal vcm vss nmos_slvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Ntnp gn calb vcm vdd pmos_slvt l=21n nfin=8
+ asej=7.128e-15 adej=7.128e-15 psej=5.28e-07 pdej=5.28e-07
Ntnn gn cal vcm vss nmos_slvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Nshp gp calb gn vdd pmos_slvt l=21n nfin=8
+ asej=7.128e-15 adej=7.128e-15 psej=5.28e-07 pdej=5.28e-07
Nshn gp cal gn vss nmos_slvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07

* common-mode servo: the outputs' common mode held at vcm (5/7 vdd) by the tails' gate
* Mismatch (12 mV/sqrt(nfin)), 3 sigma: the common mode moves 11.7 to 12.0 mV, within the window by 12 mV
* at ss_hot, nearly all from the amplifier's pair and mirror. The reference, the bias block's output and
* the tails move it under 0.03 mV per mV (the servo holds the tails' sum). A larger reference at 20 uA buys
* nothing: it only goes deeper into weak inversion (16 fins: ot spreads 14.9 against 15.3 mV at ss_cold).
Ndio iref iref vss vss nmos_rvt l=21n nfin=4        $ 20 uA in: the pin at 0.39 to 0.44 V
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Not ot iref vss vss nmos_rvt l=21n nfin=4          $ tail, 0.17 to 0.24 V of drain-source
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
* The rvt pair's sources sit 0.3 V under vcm, which leaves the tail and No2 (drain at the tails' gate)
* saturated. The rvt mirror puts na near tg, so both sides see one drain voltage (slvt: 8 mV of offset).
No1 na cms ot vss nmos_rvt l=21n nfin=32           $ 0.3 uA/fin
+ asej=2.851e-14 adej=2.851e-14 psej=2.112e-06 pdej=2.112e-06
No2 tg vcm ot vss nmos_rvt l=21n nfin=32           $ cms high -> tg high
+ asej=2.851e-14 adej=2.851e-14 psej=2.112e-06 pdej=2.112e-06
NPo1 na na vdd vdd pmos_rvt l=21n nfin=32
+ asej=2.851e-14 adej=2.851e-14 psej=2.112e-06 pdej=2.112e-06
NPo2 tg na vdd vdd pmos_rvt l=21n nfin=32
+ asej=2.851e-14 adej=2.851e-14 psej=2.112e-06 pdej=2.112e-06
Rcp outp cms {50k*rscale}                          $ 100 kohm across the outputs: 0.05 dB of gain
Rcn outn cms {50k*rscale}
Ctg tg vss {200f*cscale}                           $ the loop's dominant pole, far below cms's
* The tails carry what puts 2/7 vdd on the loads: 0.68 mA at tt, 0.54 to 0.83 mA over the corners. So
* gm*RL and gm*Rs/2 go with the pair's gm/Id alone, not with rscale.
Ntlp sp tg vss vss nmos_rvt l=21n nfin=120         $ 5.8 uA/fin: 0.23 V of drain-source at ss_hot_rlo
+ asej=1.069e-13 adej=1.069e-13 psej=7.92e-06 pdej=7.92e-06
Ntln sn tg vss vss nmos_rvt l=21n nfin=120
+ asej=1.069e-13 adej=1.069e-13 psej=7.92e-06 pdej=7.92e-06

* pair and loads
* slvt near weak inversion, 2.3 uA/fin at tt: gm 14 mS (gm/Id 20/V), gm*RL = 4.1. With the drop fixed at
* 2/7 vdd, gm/Id is the only lever on gain; 300 fins is where more fins stop buying it (400: +0.3 dB and
* +30 % pad capacitance).
Npi outn gp sp vss nmos_slvt l=21n nfin=300
+ asej=2.673e-13 adej=2.673e-13 psej=1.98e-05 pdej=1.98e-05
Nni outp gn sn vss nmos_slvt l=21n nfin=300
+ asej=2.673e-13 adej=2.673e-13 psej=1.98e-05 pdej=1.98e-05
RLp vdd outp {295*rscale}                          $ output pole well above 8 GHz with four summers
RLn vdd outn {295*rscale}
Rs sp sn {1900*rscale}                             $ 1 + gm*Rs/2 = 14 at tt: the ceiling, paid in DC gain

* switched zero capacitors (c2 c1 c0, binary)
* Cu = 38 fF a side: with Rs/2 the zero is at 0.63 GHz at code 7 and 4.4 GHz at code 1. The chosen code
* sits two or more below the top at most corners with this ceiling (code 6 at ss_hot_rlo); a higher one
* (Rs 2150) was not kept because the blocks bench then measured compression at code 7, which at ss_cold
* was more than a compression; it now measures at the chosen code (doc/notes/ctle.md, design notes). Each pair of capacitors shares one switch between
* them, whose middle is the differential ground: a quarter of the fins of two switches to vss, so less
* junction on the open codes. The lvt switches see 0.7 V of gate drive: 18 fins per Cu (74 ohm for 4 Cu,
* 37 a side) keep each branch's pole at 28 GHz; at code 7 they leave gm*21 ohm = 0.3 of degeneration.
* 1 Mohm holds each plate at vss: an open branch reaches through it only below 4 MHz.
C2p sp x2p {152f*cscale}
C2n sn x2n {152f*cscale}
N2 x2p c2 x2n vss nmos_lvt l=21n nfin=72
+ asej=6.415e-14 adej=6.415e-14 psej=4.752e-06 pdej=4.752e-06
R2p x2p vss {1Meg*rscale}
R2n x2n vss {1Meg*rscale}
C1p sp x1p {76f*cscale}
C1n sn x1n {76f*cscale}
N1 x1p c1 x1n vss nmos_lvt l=21n nfin=36
+ asej=3.208e-14 adej=3.208e-14 psej=2.376e-06 pdej=2.376e-06
R1p x1p vss {1Meg*rscale}
R1n x1n vss {1Meg*rscale}
C0p sp x0p {38f*cscale}
C0n sn x0n {38f*cscale}
N0 x0p c0 x0n vss nmos_lvt l=21n nfin=18
+ asej=1.604e-14 adej=1.604e-14 psej=1.188e-06 pdej=1.188e-06
R0p x0p vss {1Meg*rscale}
R0n x0n vss {1Meg*rscale}

* wire load on every net inside
Cw_inp inp vss {0.15f*cscale}
Cw_inn inn vss {0.15f*cscale}
Cw_gp gp vss {0.15f*cscale}
Cw_gn gn vss {0.15f*cscale}
Cw_sp sp vss {0.15f*cscale}
Cw_sn sn vss {0.15f*cscale}
Cw_outp outp vss {0.15f*cscale}
Cw_outn outn vss {0.15f*cscale}
Cw_x2p x2p vss {0.15f*cscale}
Cw_x2n x2n vss {0.15f*cscale}
Cw_x1p x1p vss {0.15f*cscale}
Cw_x1n x1n vss {0.15f*cscale}
Cw_x0p x0p vss {0.15f*cscale}
Cw_x0n x0n vss {0.15f*cscale}
Cw_iref iref vss {0.15f*cscale}
Cw_ot ot vss {0.15f*cscale}
Cw_na na vss {0.15f*cscale}
Cw_tg tg vss {0.15f*cscale}
Cw_cms cms vss {0.15f*cscale}
Cw_vcm vcm vss {0.15f*cscale}
Cw_cal cal vss {0.15f*cscale}
Cw_calb calb vss {0.15f*cscale}
Cw_c2 c2 vss {0.15f*cscale}
Cw_c1 c1 vss {0.15f*cscale}
Cw_c0 c0 vss {0.15f*cscale}
.ends ctle
