* ctle: continuous-time linear equaliser of the Unaroll receiver.
*
* Source-degenerated NMOS pair with resistor loads. Each side has its own tail, so the degeneration Rs
* between the sources carries only signal current, and the switched capacitors Cs (sources to vss) bypass
* it above the zero. Half circuit, with gm the pair's transconductance and CL the output load:
*
*   H(s) = gm*RL / (1 + gm*Zs)  * 1/(1 + s*RL*CL),     Zs = (Rs/2) || 1/(s*Cs)
*   DC gain   A0 = gm*RL / (1 + gm*Rs/2)
*   zero      fz = 1/(2*pi*(Rs/2)*Cs),   pole  fp = fz*(1 + gm*Rs/2),   peaking -> 1 + gm*Rs/2
*
* The code c2 c1 c0 (binary, 7 = most peaking) switches Cs = 4*Cu, 2*Cu, Cu per side; Rs is fixed, so
* the DC gain is the same at every code and only the zero moves: code 0 is flat (40 GHz bandwidth),
* code 7 puts the zero at about 1.3 GHz. At tt gm*Rs/2 = 4, and the gain at 8 GHz over DC runs from
* -0.2 dB (code 0) to 10.3 dB (code 7) into the four summers. Bias is fixed (mirrored from iref), so gain
* goes as gm*R: least at ss, hot, R x0.8 (7.9 dB at code 7); most at ff, cold, R x1.2 (design review R5).
* Linearity: the output compresses where it is large (at the outer levels of a 0.8 Vppd PRBS through
* the 16 dB channel); the eye's inner edge, where decisions are made, loses 4 to 5 % (code 7).
*
* Calibration: cal = vdd opens the series pass gates from the pads (inp/inn) to the gates (gp/gn), ties
* both gates to vcm and shorts them together, so the slicers see no data during offset calibration
* (design review R3): 0.05 mV of residual at the outputs with 0.8 Vppd PRBS31 on the pads. cal = 0
* passes the pads through: the pass gates move the gain by less than 0.3 dB up to 8 GHz.
*
* Ports: inp inn (pads), outp outn (to the four summers), c2 c1 c0 (code, static CMOS), cal (static CMOS),
* vcm (input common mode, from term), iref (20 uA pushed in from vdd), vdd vss.
* Levels (tt): vcm 0.50 V in; output common mode 0.53 V (0.465 V at ss, hot, R x1.2); DC gain -2.6 dB;
* 1.16 mA from vdd, iref included (0.81 mW).
.subckt ctle inp inn outp outn c2 c1 c0 cal vcm iref vdd vss

* --- calibration switches -------------------------------------------------------------------------
* calb for the pass gates' PMOS; static, so a minimum inverter (pmos half strength: 4 fins over 2)
Ninvn calb cal vss vss nmos_rvt l=21n nfin=2
+ asej=1.782e-15 adej=1.782e-15 psej=1.32e-07 pdej=1.32e-07
Ninvp calb cal vdd vdd pmos_rvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
* series pass gates, pad to gate, on when cal = 0. At 0.5 V the PMOS carries them (|Vgs| 0.5 V against
* 0.2 V for the NMOS): 48 fins give 180 ohm, a 44 GHz pole with the 20 fF the pad sees at 8 GHz; larger
* only adds pad capacitance
Nsep inp cal gp vdd pmos_slvt l=21n nfin=48
+ asej=4.277e-14 adej=4.277e-14 psej=3.168e-06 pdej=3.168e-06
Nsen inp calb gp vss nmos_slvt l=21n nfin=8
+ asej=7.128e-15 adej=7.128e-15 psej=5.28e-07 pdej=5.28e-07
Nsnp inn cal gn vdd pmos_slvt l=21n nfin=48
+ asej=4.277e-14 adej=4.277e-14 psej=3.168e-06 pdej=3.168e-06
Nsnn inn calb gn vss nmos_slvt l=21n nfin=8
+ asej=7.128e-15 adej=7.128e-15 psej=5.28e-07 pdej=5.28e-07
* gate ties, on when cal = vdd: each gate to vcm, and the two gates to each other (1 kohm each: 8 fins
* pmos_slvt, 4 nmos_slvt), so what leaks through the open pass gates' 0.4 fF is shunted and left common
* mode; off, they add about 0.3 fF to each gate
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

* --- bias -------------------------------------------------------------------------------------------
* diode at iref: 4 fins at 5 uA each (Vgs 0.41 V), the tails' density, so the ratio is the fin ratio
Ndio iref iref vss vss nmos_rvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
* tails, one per side: 120 fins = 30 x iref, 0.572 mA (28.6 x iref: their drains sit at 0.28 V against
* the diode's 0.41 V); rvt at 4.8 uA/fin keeps Vdsat near 0.1 V under the pair's sources. Their mismatch
* sets the CTLE's offset: about 2 mV at the outputs for 1 sigma (1.1 mV) on one tail
Ntlp sp iref vss vss nmos_rvt l=21n nfin=120
+ asej=1.069e-13 adej=1.069e-13 psej=7.92e-06 pdej=7.92e-06
Ntln sn iref vss vss nmos_rvt l=21n nfin=120
+ asej=1.069e-13 adej=1.069e-13 psej=7.92e-06 pdej=7.92e-06

* --- pair and loads --------------------------------------------------------------------------------
* input pair: slvt at 1.9 uA/fin, near weak inversion: gm 12.5 mS at 0.572 mA (gm/Id 22/V), Vgs 0.22 V,
* so gm*RL = 3.7 at the 0.17 V load drop. The fixed drop (output common mode) leaves gm/Id as the only
* lever on gain; 300 fins is where more fins stop buying it (400 fins: +0.3 dB, +30 % pad capacitance)
Npi outn gp sp vss nmos_slvt l=21n nfin=300
+ asej=2.673e-13 adej=2.673e-13 psej=1.98e-05 pdej=1.98e-05
Nni outp gn sn vss nmos_slvt l=21n nfin=300
+ asej=2.673e-13 adej=2.673e-13 psej=1.98e-05 pdej=1.98e-05
* loads: 0.572 mA x 295 ohm = 0.17 V drop, output common mode 0.53 V at tt. The drop moves with rscale
* and vdd; 295 ohm keeps the common mode inside 0.45 to 0.55 V at every corner (0.465 to 0.532 V), which
* is why it sits above 0.5 V at tt
RLp vdd outp {295*rscale}
RLn vdd outn {295*rscale}
* degeneration: 650 ohm between the sources: 1 + gm*Rs/2 = 5 at tt bounds the peaking, and sets the DC gain
* at -2.6 dB (-3.65 dB at ss, hot, R x0.8); sized for 6 dB plus margin at 8 GHz at that corner
Rs sp sn {650*rscale}

* --- switched zero capacitors (c2 c1 c0, binary) --------------------------------------------------
* Cu = 55 fF per side: with Rs/2 the zero is at 1.3 GHz at code 7 (7*Cu) and 9 GHz at code 1; code 0
* keeps only the open switches' 0.6 to 2.3 fF (flat). Switches: lvt NMOS to vss, gate at the code level
* (0.7 V Vgs): 50 fins per Cu (106 ohm) keep each branch's own pole at 27 GHz, and at code 7 the three in
* parallel leave gm*15 ohm = 0.2 of degeneration above the zero
C2p sp x2p {220f*cscale}
N2p x2p c2 vss vss nmos_lvt l=21n nfin=200
+ asej=1.782e-13 adej=1.782e-13 psej=1.32e-05 pdej=1.32e-05
C2n sn x2n {220f*cscale}
N2n x2n c2 vss vss nmos_lvt l=21n nfin=200
+ asej=1.782e-13 adej=1.782e-13 psej=1.32e-05 pdej=1.32e-05
C1p sp x1p {110f*cscale}
N1p x1p c1 vss vss nmos_lvt l=21n nfin=100
+ asej=8.91e-14 adej=8.91e-14 psej=6.6e-06 pdej=6.6e-06
C1n sn x1n {110f*cscale}
N1n x1n c1 vss vss nmos_lvt l=21n nfin=100
+ asej=8.91e-14 adej=8.91e-14 psej=6.6e-06 pdej=6.6e-06
C0p sp x0p {55f*cscale}
N0p x0p c0 vss vss nmos_lvt l=21n nfin=50
+ asej=4.455e-14 adej=4.455e-14 psej=3.3e-06 pdej=3.3e-06
C0n sn x0n {55f*cscale}
N0n x0n c0 vss vss nmos_lvt l=21n nfin=50
+ asej=4.455e-14 adej=4.455e-14 psej=3.3e-06 pdej=3.3e-06

* --- wire load on every net inside ----------------------------------------------------------------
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
Cw_vcm vcm vss {0.15f*cscale}
Cw_cal cal vss {0.15f*cscale}
Cw_calb calb vss {0.15f*cscale}
Cw_c2 c2 vss {0.15f*cscale}
Cw_c1 c1 vss {0.15f*cscale}
Cw_c0 c0 vss {0.15f*cscale}
.ends ctle
