* trimdac: the offset-trim DAC of one Unaroll StrongARM, sign + 6 bits, on thrdac's threshold nodes.
*
*   adds +-(code * Ut) to thp - thn, positive for s = 0; code = b5..b0 (binary, MSB first)
*   Ut = 0.893e-3 * vdd at the nodes (0.60 to 0.65 mV over the corners); at the slicer input
*   k*Ut = 0.95 mV at tt (k = 1.52, spice/strongarm.sp), 0.91 to 0.99 mV: reach 57 to 62 mV.
*   A ratio of resistors times vdd, like thrdac's U.
*
* The same mechanism as spice/thrdac.sp, at a tenth of its conductance: two resistor networks of
* 76 kohm x rscale each, node a from the code inputs, node b from their inverters, swapped onto thp/thn
* by four PMOS switches for the sign. On the threshold nodes they sit in parallel with thrdac's
* 9.45 kohm: the trim moves thp/thn by 10.8 % of its own open-circuit step (8.27e-3 vdd a code), and
* takes the same 10.8 % from thrdac's step (accounted for there). Its open-circuit levels sit at 5/7
* vdd too, so it does not move the nodes' common mode.
* b1 and b0 drive node a only (at twice the conductance, so their differential step is the same): no
* inverters for them. Each moves the common mode by half its step (b1: 0.6 mV, b0: 0.3 mV at the
* nodes); the fixed resistors centre that on 5/7 vdd, so the common mode stays within +-0.5 mV of it
* (k: +-0.3 %).
* Code inputs carry DC current: at most 1.6 uA (b5, 574 kohm, at R x0.8). s drives only gates.
* iref is not used (no bias); the levels above tie it to vss, and a 10 kohm resistor to vss keeps it defined.
* Current: about 4 uA from vdd and the code inputs, 0.7 uA more while s = 1.
* Mismatch: the transistors set no level (see thrdac): none that counts (16 seeds with thrdac: trim
* reach within 0.05 % rms).
* Every resistor {R*rscale}, every net inside {0.15f*cscale}.
.subckt trimdac s b5 b4 b3 b2 b1 b0 iref thp thn vdd vss

* ---- node a: the code inputs themselves; R = 18.383 Mohm per unit ----
Ra5 b5 a {574.47k*rscale}
Ra4 b4 a {1.1489Meg*rscale}
Ra3 b3 a {2.2979Meg*rscale}
Ra2 b2 a {4.5957Meg*rscale}
* b1, b0 on node a only, at twice the conductance
Ra1 b1 a {4.5957Meg*rscale}
Ra0 b0 a {9.1915Meg*rscale}
* fixed: a = 5/7 vdd - 6.2e-3 vdd (4.3 mV) at code 0, so that the common mode is centred over
* b1 b0 = 00..11; 76 kohm in all; a reaches 0.981 vdd at code 63
Rav vdd a {107.33k*rscale}
Ras a vss {3.9885Meg*rscale}

* ---- node b: the inverted code (b5..b2) ----
* inverters, lvt, one fin (b5: two), 0.55 % of their resistor at most; each resistor is R/2^j less
* the inverter's on-resistance at tt
Ni5n o5 b5 vss vss nmos_lvt l=21n nfin=2
+ asej=1.782e-15 adej=1.782e-15 psej=1.32e-07 pdej=1.32e-07
Ni5p o5 b5 vdd vdd pmos_lvt l=21n nfin=2
+ asej=1.782e-15 adej=1.782e-15 psej=1.32e-07 pdej=1.32e-07
Ni4n o4 b4 vss vss nmos_lvt l=21n nfin=1
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08
Ni4p o4 b4 vdd vdd pmos_lvt l=21n nfin=1
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08
Ni3n o3 b3 vss vss nmos_lvt l=21n nfin=1
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08
Ni3p o3 b3 vdd vdd pmos_lvt l=21n nfin=1
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08
Ni2n o2 b2 vss vss nmos_lvt l=21n nfin=1
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08
Ni2p o2 b2 vdd vdd pmos_lvt l=21n nfin=1
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08
Rb5 o5 b {571.37k*rscale}
Rb4 o4 b {1.1426Meg*rscale}
Rb3 o3 b {2.2916Meg*rscale}
Rb2 o2 b {4.5894Meg*rscale}
* fixed: b = a at code 0 (all outputs high)
Rbv vdd b {165.21k*rscale}
Rbs b vss {260.35k*rscale}

* ---- sign: as in thrdac ----
Nsb sb s vss vss nmos_lvt l=21n nfin=1
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08
Rsb vdd sb {1Meg*rscale}
* PMOS switches, lvt 6 fins: 1.8 kohm at tt, 2.6 kohm at ss 105 C in series with 76 kohm (part of the
* 78 kohm above); an off one leaks under 10 nA, 0.1 mV on the nodes
Nsap thp s a vdd pmos_lvt l=21n nfin=6
+ asej=5.346e-15 adej=5.346e-15 psej=3.96e-07 pdej=3.96e-07
Nsbn thn s b vdd pmos_lvt l=21n nfin=6
+ asej=5.346e-15 adej=5.346e-15 psej=3.96e-07 pdej=3.96e-07
Nsan thn sb a vdd pmos_lvt l=21n nfin=6
+ asej=5.346e-15 adej=5.346e-15 psej=3.96e-07 pdej=3.96e-07
Nsbp thp sb b vdd pmos_lvt l=21n nfin=6
+ asej=5.346e-15 adej=5.346e-15 psej=3.96e-07 pdej=3.96e-07

* iref: not used; a resistor to vss keeps the port defined if a bench leaves it open
Rir iref vss {10k*rscale}

* wires on every net inside
Cw_a a vss {0.15f*cscale}
Cw_b b vss {0.15f*cscale}
Cw_sb sb vss {0.15f*cscale}
Cw_o5 o5 vss {0.15f*cscale}
Cw_o4 o4 vss {0.15f*cscale}
Cw_o3 o3 vss {0.15f*cscale}
Cw_o2 o2 vss {0.15f*cscale}
.ends trimdac
