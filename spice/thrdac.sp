* thrdac: the threshold DAC of one Unaroll StrongARM (h1 on the speculative pairs, the error level T on
* the error slicer): a resistive, voltage-mode sign-magnitude DAC that is also the threshold nodes' load.
*
*   thp - thn = +-(code * U), positive for s = 0; code = b7..b0 (binary, MSB first)
*   U = 1.879e-3 * vdd (1.25 to 1.38 mV over the corners) with trimdac on the same nodes, as in the
*   slice; the slicer's threshold is thr = k*(thp - thn), k = 1.52 (spice/strongarm.sp), so h1's LSB
*   k*U is about 1.9 to 2.1 mV. U is a ratio of resistors times vdd: it does not follow rscale,
*   process or temperature.
*
* Two resistor networks, each with a Thevenin resistance of 9 kohm x rscale:
*   - node a: for every bit j a resistor R/2^j from the code input b_j itself, plus two fixed
*     resistors; a rises by Uo/2 per code unit (Uo = 2.1065e-3 vdd, open circuit);
*   - node b: the same resistors from the bit's inverter output (so b_j's complement), plus two fixed
*     resistors; b falls by Uo/2 per code unit.
*   a - b = 2*vdd*(g/G)*code exactly (g = 1/R, G = 1/9 kohm, both x 1/rscale); a + b does not move
*   with the code, since every bit pulls a up exactly as far as it pulls b down. The fixed resistors
*   set a = b = 5/7 vdd at code 0: the summer's output common mode, where the StrongARM's threshold
*   pair matches its main pair (k moves 0.66 %/mV with a common-mode difference). No servo, no bias:
*   the common mode is a resistor ratio too.
*   Linear and monotonic by construction (a linear network with binary-weighted resistors); the
*   transistors only connect resistors to vdd or vss, so their mismatch (12 mV/sqrt(nfin)) moves the
*   threshold only through the inverters' on-resistance, about 0.5 % of each resistor: under 0.003 mV.
*   (The resistors are taken without mismatch, as in the project's mismatch bench; on silicon the MSB
*   resistors would need matching of about 0.2 % for an 8-bit linear error threshold.)
* The sign: four PMOS switches send a to thp and b to thn (s = 0) or a to thn and b to thp (s = 1).
*   They carry no DC current but trimdac's (under 2 uA): they add 0.45 kohm (0.65 at ss 105 C) to the
*   9 kohm.
*
* Code inputs: b7..b0 drive the node-a resistors directly and so carry DC current (a static CMOS level
*   from a register): at most 9 uA on b7 (67 kohm) at tt, 12 uA at R x0.8 and 0.735 V; at most 2.6 uA
*   on b5 (267 kohm) of an h1 DAC (codes up to 63), half that on b4, and so on. A driver with 1 kohm
*   of on-resistance moves b7's weight by up to 0.6 % (0.8 of an LSB at code 128): still monotonic.
*   In the lane the codes are sources. s drives only gates.
* iref is not used: the DAC needs no bias current. The port stays (the plan's port list); slice.sp and
*   errslice.sp tie it to vss, and a 10 kohm resistor to vss keeps it defined if a bench leaves it open.
* Current: about 32 uA from vdd and the code inputs at tt (the two networks, 16 uA each), plus 0.8 uA
*   at b0 = 1 and 0.7 uA at s = 1.
* Output: 9 kohm x rscale + 0.45 kohm of switch, in parallel with trimdac's 78 kohm: 8.4 kohm at x1,
*   with 40 fF x cscale on each node (tau about 0.36 ns: a full-scale step settles to 1 LSB in 2 ns;
*   estimated, not simulated).
* Mismatch: none that counts (see above); the old current-steering DAC gave 2.2 mV rms of offset and
*   1.8 % rms of h1 gain error with its trim (16 seeds); this one, with trimdac, under 0.003 mV and
*   0.006 % (16 seeds at tt and ss 105 C R x0.8, doc/notes/slicer.md).
* Every resistor {R*rscale}, every capacitor {C*cscale}, every net inside {0.15f*cscale}.
.subckt thrdac s b7 b6 b5 b4 b3 b2 b1 b0 iref thp thn vdd vss

* ---- node a: the code inputs themselves ----
* R = 8.545 Mohm per unit: 2*vdd*(g/G) = 2.1065e-3 vdd open-circuit; trimdac's 78 kohm on the output
* takes 10.8 % of it, leaving U = 1.879e-3 vdd (k*U = 2.00 mV at tt, the first design's LSB)
Ra7 b7 a {66.758k*rscale}
Ra6 b6 a {133.52k*rscale}
Ra5 b5 a {267.03k*rscale}
Ra4 b4 a {534.06k*rscale}
Ra3 b3 a {1.0681Meg*rscale}
Ra2 b2 a {2.1362Meg*rscale}
Ra1 b1 a {4.2725Meg*rscale}
Ra0 b0 a {8.545Meg*rscale}
* fixed: 5/7 of G to vdd (a = 5/7 vdd at code 0, all inputs low), the rest of 9 kohm to vss. a reaches
* 0.983 vdd at code 255 (the bits hold 26.9 % of G); U could grow at most 1.7 % before it hit vdd
Rav vdd a {12.6k*rscale}
Ras a vss {525.23k*rscale}

* ---- node b: the inverted code ----
* inverters, lvt: on-resistance about 0.5 % of their resistor (b7: 16 n / 24 p fins, 0.32 kohm at tt,
* 0.46 kohm at ss 105 C); each resistor is R/2^j less the inverter's on-resistance at tt, so b's
* levels at code 0 (all outputs high) match a's and no offset comes from the DAC
Ni7n o7 b7 vss vss nmos_lvt l=21n nfin=16
+ asej=1.426e-14 adej=1.426e-14 psej=1.056e-06 pdej=1.056e-06
Ni7p o7 b7 vdd vdd pmos_lvt l=21n nfin=24
+ asej=2.138e-14 adej=2.138e-14 psej=1.584e-06 pdej=1.584e-06
Ni6n o6 b6 vss vss nmos_lvt l=21n nfin=8
+ asej=7.128e-15 adej=7.128e-15 psej=5.28e-07 pdej=5.28e-07
Ni6p o6 b6 vdd vdd pmos_lvt l=21n nfin=12
+ asej=1.069e-14 adej=1.069e-14 psej=7.92e-07 pdej=7.92e-07
Ni5n o5 b5 vss vss nmos_lvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Ni5p o5 b5 vdd vdd pmos_lvt l=21n nfin=6
+ asej=5.346e-15 adej=5.346e-15 psej=3.96e-07 pdej=3.96e-07
Ni4n o4 b4 vss vss nmos_lvt l=21n nfin=2
+ asej=1.782e-15 adej=1.782e-15 psej=1.32e-07 pdej=1.32e-07
Ni4p o4 b4 vdd vdd pmos_lvt l=21n nfin=3
+ asej=2.673e-15 adej=2.673e-15 psej=1.98e-07 pdej=1.98e-07
* b3..b1: one fin each is 0.15 to 0.45 % of the resistor; b3's pmos 2 fins for 0.4 %
Ni3n o3 b3 vss vss nmos_lvt l=21n nfin=1
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08
Ni3p o3 b3 vdd vdd pmos_lvt l=21n nfin=2
+ asej=1.782e-15 adej=1.782e-15 psej=1.32e-07 pdej=1.32e-07
Ni2n o2 b2 vss vss nmos_lvt l=21n nfin=1
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08
Ni2p o2 b2 vdd vdd pmos_lvt l=21n nfin=1
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08
Ni1n o1 b1 vss vss nmos_lvt l=21n nfin=1
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08
Ni1p o1 b1 vdd vdd pmos_lvt l=21n nfin=1
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08
Rb7 o7 b {66.44k*rscale}
Rb6 o6 b {132.88k*rscale}
Rb5 o5 b {265.76k*rscale}
Rb4 o4 b {531.52k*rscale}
Rb3 o3 b {1.0636Meg*rscale}
Rb2 o2 b {2.1300Meg*rscale}
Rb1 o1 b {4.2662Meg*rscale}
* b0 (the LSB) needs no CMOS inverter: an nmos with a pull-up resistor a tenth of its resistor. With
* the nmos on, the resistor is R (less the nmos's on-resistance, as above); with it off, R + R/10 to vdd:
* b0's step comes out 1.3 % of an LSB short (0.03 mV) and code 0 holds 0.02 mV of offset. (The pull-up
* taken out of the resistor instead made the step 4 % long.) 0.8 uA while b0 = 1.
Ni0n o0 b0 vss vss nmos_lvt l=21n nfin=1
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08
Rpu0 vdd o0 {854.5k*rscale}
Rb0 o0 b {8.5397Meg*rscale}
* fixed: b = 5/7 vdd at code 0 (all inverter outputs high), 9 kohm in all; b falls to 0.446 vdd at 255
Rbv vdd b {20.193k*rscale}
Rbs b vss {31.5k*rscale}

* ---- sign ----
* sb: s inverted by one nmos and a 1 Mohm pull-up (it drives two gates only: 0.7 uA while s = 1)
Nsb sb s vss vss nmos_lvt l=21n nfin=1
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08
Rsb vdd sb {1Meg*rscale}
* four PMOS switches, lvt 24 fins: every node they pass sits between 0.3 V and vdd, where a PMOS with
* its gate at 0 conducts (an nmos would be off at the top codes, its node near vdd): 0.45 kohm at tt,
* 0.65 kohm at ss 105 C at mid-level, 2 kohm at 0.3 V. lvt: an off switch (Vsd up to 0.35 V at the top
* code) leaks 1.5 nA a fin at ss 105 C, 0.3 mV on 9 kohm; slvt would leak six times as much
Nsap thp s a vdd pmos_lvt l=21n nfin=24
+ asej=2.138e-14 adej=2.138e-14 psej=1.584e-06 pdej=1.584e-06
Nsbn thn s b vdd pmos_lvt l=21n nfin=24
+ asej=2.138e-14 adej=2.138e-14 psej=1.584e-06 pdej=1.584e-06
Nsan thn sb a vdd pmos_lvt l=21n nfin=24
+ asej=2.138e-14 adej=2.138e-14 psej=1.584e-06 pdej=1.584e-06
Nsbp thp sb b vdd pmos_lvt l=21n nfin=24
+ asej=2.138e-14 adej=2.138e-14 psej=1.584e-06 pdej=1.584e-06

* ---- outputs ----
* 40 fF: holds thp/thn against the StrongARM's kickback and keeps their kT/C noise at 0.32 mV per node
* (0.7 mV rms at the slicer input after k)
Cp thp vss {40f*cscale}
Cn thn vss {40f*cscale}

* iref: not used (see the header); a resistor to vss keeps the port defined if a bench leaves it open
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
.ends thrdac
