* thrdac_network: one StrongARM's threshold network, sign switches and hold capacitors (doc/notes/slicer.md)
.subckt thrdac_network s o7 o6 o5 o4 o3 o2 o1 o0 p7 p6 p5 p4 p3 p2 p1 p0 thp thn vdd vss
* The rails p7..p0 (the code) and o7..o0 (its complement) come from thrdac_buffers; each resistor is
* R/2^j less its buffer's on-resistance at tt, however many networks share the rails.

* ---- node a: the code, from the rails p ----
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

* ---- node b: the inverted code, from the rails o ----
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

* wires on every net inside
Cw_a a vss {0.15f*cscale}
Cw_b b vss {0.15f*cscale}
Cw_sb sb vss {0.15f*cscale}
.ends thrdac_network
