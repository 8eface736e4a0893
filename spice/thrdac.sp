* thrdac: the threshold DAC of one Unaroll StrongARM (h1 on the speculative pairs, the error level T on
* the error slicer), with the load resistors of the threshold nodes thp/thn.
*
*   thp - thn = +-(code * U), positive for s = 0; code = b7..b0 (binary, MSB first)
*   the slicer's threshold is thr = k*(thp - thn), k = 1.52 (spice/strongarm.sp)
*   U = 1.21 to 1.36 mV over the corners (2/7 vdd of drop sets it), k*U = h1's LSB = 1.83 to 2.06 mV
*   (benches/meas_slicer.py; k = 1.52 at every corner, since the common modes match)
*
* Current steering, offset binary, constant common mode:
*   - the cells mirror one gate, vb: the unit cell is one rvt fin at Iu, about 78 nA;
*   - bit j is a cell of 2^j fins whose current a steering pair sends to node x (bit = 1: nmos on) or
*     to node y (bit = 0: pmos on), so the pair needs no inverted bit;
*   - a cancel cell of 255 fins always sinks from x, so at code 0 x and y carry 255 Iu each (no
*     differential) and at any code x carries (255 + code) Iu and y (255 - code) Iu: the sum, and with
*     it the common mode of thp/thn, does not move with the code;
*   - the sign swaps x and y onto thn/thp: s = 0 puts x on thn (thp - thn = +code*U), s = 1 on thp.
*   All on-cells see one node (x) and all off-cells another (y), so the error from the cells' finite
*   output resistance depends only on the total on/off weight: a smooth gain error, never a glitch at
*   a carry: the DAC is monotonic by construction.
*
* Common mode: a servo (below) holds thp/thn at 5/7 vdd, the summer's output common mode and so the
* StrongARM main pair's. Each node then carries 2/7 vdd / R: 22 uA at tt, 255 units of this DAC and
* 63 of the trim DAC's (spice/trimdac.sp, same nodes). The top code needs thp - thn = 255 U, 0.30 to
* 0.35 V, within the 2 x 2/7 vdd = 0.38 to 0.42 V that the nodes can swing.
* Mismatch (16 fixed seeds, 12 mV/sqrt(nfin) on every device here and in trimdac, tt): 2.2 mV rms of
* offset at the slicer input at code 0, 1.8 % rms of h1 gain error at code 63, 2.8 mV rms of common-mode
* error (k moves 0.66 %/mV with it).
* Current: about 47 uA from vdd plus iref (cells 44 uA, divider 2.5 uA; the OTA's 5 uA is iref's).
* Every resistor {R*rscale}, every capacitor {C*cscale}, every net inside {0.15f*cscale}.
.subckt thrdac s b7 b6 b5 b4 b3 b2 b1 b0 iref thp thn vdd vss

* ---- loads of the threshold nodes ----
* 9 kohm: the common-mode drop 2/7 vdd takes 22 uA a node, so the unit is 78 nA (one fin at
* Vgs 0.25 V); smaller R would cost current, larger would slow the nodes' recovery from kickback
Rp vdd thp {9k*rscale}
Rn vdd thn {9k*rscale}
* 40 fF: holds thp/thn against the StrongARM's kickback (tau = 0.35 ns) and keeps their kT/C noise at
* 0.32 mV per node (0.7 mV rms at the slicer input after k)
Cp thp vss {40f*cscale}
Cn thn vss {40f*cscale}

* ---- reference and common-mode servo ----
* The threshold pair in the StrongARM matches the main pair only at one common mode (its gm ratio is
* steep in the common-mode difference: the pairs start each decision in subthreshold while the tail
* node falls), so thp/thn must sit at the summer's output common mode, which the summer holds at
* 5/7 vdd whatever R does. Here an OTA compares the nodes' own common mode (two 200 kohm taps) with
* 5/7 vdd and sets the cells' gate vb: the unit current goes as 1/R, so the step U = 2*R*Iu and the
* reach hold over the resistor spread, and the common mode holds at every code and trim setting.
Rv1 vdd vref {80k*rscale}
Rv2 vref vss {200k*rscale}
Rs1 thp cm {200k*rscale}
Rs2 thn cm {200k*rscale}
* iref (20 uA) into a 16-fin diode, 1.25 uA/fin; the OTA's tail takes 4 fins of it (5 uA)
Nir iref iref vss vss nmos_lvt l=21n nfin=16
Not ot iref vss vss nmos_lvt l=21n nfin=4
* OTA: cm high (too little current) pulls og low, opens NPb and raises vb. Its offset moves thp/thn's
* common mode off the summer's, and the slicer's k moves 0.66 %/mV with it: 64-fin inputs and loads
* (1.5 mV sigma each, 3 mV at the input in all) where 2 fins gave 12 mV. All rvt in deep subthreshold
* (0.04 uA/fin): the inputs' Vgs (0.2 V) and the loads' (0.2 V) leave both about 0.15 V of Vds at
* 0.665 V (slvt loads sat at 0.05 V, in triode at ss_hot: gain lost, 9 to 14 mV of common-mode error).
NNo1 om vref ot vss nmos_rvt l=21n nfin=64
NNo2 og cm ot vss nmos_rvt l=21n nfin=64
NPo1 om om vdd vdd pmos_rvt l=21n nfin=64
NPo2 og om vdd vdd pmos_rvt l=21n nfin=64
* compensation: og is the loop's dominant pole, well below thp/thn's (9 kohm, 40 fF: 0.44 GHz)
Cc og vdd {100f*cscale}
* 20 Mohm keeps og defined while the operating point is searched (with both OTA branches off it floated
* and the solve met a singular matrix under mismatch); it lowers the loop gain a little
Rog og vdd {20Meg*rscale}
* NPb feeds about 20 uA into the cells' diode. 512 fins rvt: the loads' density (2.5 uA on 64 fins),
* so og sits where om does when the servo has settled and the OTA's two sides are alike (its gain is
* only about 16 in deep subthreshold with short channels; any og-om difference costs its share of
* input): the common mode then holds within 1 mV of 5/7 vdd at every corner
NPb vb og vdd vdd pmos_rvt l=21n nfin=512

* ---- reference, cancel and bit cells: 78 nA per fin, each degenerated by 0.12 V ----
* The unit is one rvt fin at Iu = 78 nA, in subthreshold, where 12 mV/sqrt(nfin) of threshold mismatch
* is 34 %/sqrt(nfin) of current: undegenerated, the DAC gave 11 mV rms of offset and 8.8 % rms of h1
* gain error (16 seeds). A source resistor of 1.536 Mohm per fin (R/2^j for a cell of 2^j fins) drops
* 0.12 V (Iu goes as 1/R by the servo, so the drop holds over the corners) and divides the current
* mismatch by (35 + 120)/35 = 4.4; the resistors set the ratios (they carry no mismatch) and raise
* the cells' output resistance. Headroom: a cell needs 0.12 + 0.1 V, x falls to 0.31 V at the top code.
Nref vb vb sref vss nmos_rvt l=21n nfin=256
Rref sref vss {6k*rscale}

* cancel cell: 255 units, always into x
Ncan x vb scan vss nmos_rvt l=21n nfin=255
Rcan scan vss {6.0235k*rscale}

* bit cells: mirror (rvt, 2^j fins, 1.536 Mohm/2^j), steering nmos to x (bit = 1) and pmos to y
* (bit = 0). The steering devices scale with their cells (same current density, same drop): every
* on-cell's drain sits at one voltage, every off-cell's at another. slvt: the least drop at vdd - x of
* about 0.2 V.
Nc7 m7 vb s7 vss nmos_rvt l=21n nfin=128
Rc7 s7 vss {12k*rscale}
Nx7 x b7 m7 vss nmos_slvt l=21n nfin=128
Ny7 y b7 m7 vdd pmos_slvt l=21n nfin=128
Nc6 m6 vb s6 vss nmos_rvt l=21n nfin=64
Rc6 s6 vss {24k*rscale}
Nx6 x b6 m6 vss nmos_slvt l=21n nfin=64
Ny6 y b6 m6 vdd pmos_slvt l=21n nfin=64
Nc5 m5 vb s5 vss nmos_rvt l=21n nfin=32
Rc5 s5 vss {48k*rscale}
Nx5 x b5 m5 vss nmos_slvt l=21n nfin=32
Ny5 y b5 m5 vdd pmos_slvt l=21n nfin=32
Nc4 m4 vb s4 vss nmos_rvt l=21n nfin=16
Rc4 s4 vss {96k*rscale}
Nx4 x b4 m4 vss nmos_slvt l=21n nfin=16
Ny4 y b4 m4 vdd pmos_slvt l=21n nfin=16
Nc3 m3 vb s3 vss nmos_rvt l=21n nfin=8
Rc3 s3 vss {192k*rscale}
Nx3 x b3 m3 vss nmos_slvt l=21n nfin=8
Ny3 y b3 m3 vdd pmos_slvt l=21n nfin=8
Nc2 m2 vb s2 vss nmos_rvt l=21n nfin=4
Rc2 s2 vss {384k*rscale}
Nx2 x b2 m2 vss nmos_slvt l=21n nfin=4
Ny2 y b2 m2 vdd pmos_slvt l=21n nfin=4
Nc1 m1 vb s1 vss nmos_rvt l=21n nfin=2
Rc1 s1 vss {768k*rscale}
Nx1 x b1 m1 vss nmos_slvt l=21n nfin=2
Ny1 y b1 m1 vdd pmos_slvt l=21n nfin=2
Nc0 m0 vb s0 vss nmos_rvt l=21n nfin=1
Rc0 s0 vss {1.536Meg*rscale}
Nx0 x b0 m0 vss nmos_slvt l=21n nfin=1
Ny0 y b0 m0 vdd pmos_slvt l=21n nfin=1

* y carries nothing at the top code (every cell steered to x): 1 Gohm to vdd keeps it defined for the
* operating-point solve (it met a singular matrix there under mismatch); under 0.3 nA, 0.4 % of a unit
Ryl y vdd {1G*rscale}

* ---- sign: x -> thn and y -> thp for s = 0, swapped for s = 1 ----
* sb: static inverter, minimum size
Nsbn sb s vss vss nmos_rvt l=21n nfin=1
Nsbp sb s vdd vdd pmos_rvt l=21n nfin=1
* four equal nmos switches (slvt, 16 fins): at code 0 x and y carry equal currents through equal
* switches, so they sit at one voltage (no offset from the DAC); up to 45 uA at the top code
Nsxn thn sb x vss nmos_slvt l=21n nfin=16
Nsyp thp sb y vss nmos_slvt l=21n nfin=16
Nsxp thp s x vss nmos_slvt l=21n nfin=16
Nsyn thn s y vss nmos_slvt l=21n nfin=16

* starting guesses for the operating point: the servo's loop, in subthreshold, met singular matrices
* in gmin stepping under mismatch without them
.nodeset v(vb)=0.35 v(og)=0.48 v(om)=0.48 v(ot)=0.27 v(cm)={5/7*vdd} v(iref)=0.27

* wires on every net inside
Cw_x x vss {0.15f*cscale}
Cw_vref vref vss {0.15f*cscale}
Cw_cm cm vss {0.15f*cscale}
Cw_ot ot vss {0.15f*cscale}
Cw_om om vss {0.15f*cscale}
Cw_og og vss {0.15f*cscale}
Cw_vb vb vss {0.15f*cscale}
Cw_sref sref vss {0.15f*cscale}
Cw_scan scan vss {0.15f*cscale}
Cw_s7 s7 vss {0.15f*cscale}
Cw_s6 s6 vss {0.15f*cscale}
Cw_s5 s5 vss {0.15f*cscale}
Cw_s4 s4 vss {0.15f*cscale}
Cw_s3 s3 vss {0.15f*cscale}
Cw_s2 s2 vss {0.15f*cscale}
Cw_s1 s1 vss {0.15f*cscale}
Cw_s0 s0 vss {0.15f*cscale}
Cw_y y vss {0.15f*cscale}
Cw_sb sb vss {0.15f*cscale}
Cw_m7 m7 vss {0.15f*cscale}
Cw_m6 m6 vss {0.15f*cscale}
Cw_m5 m5 vss {0.15f*cscale}
Cw_m4 m4 vss {0.15f*cscale}
Cw_m3 m3 vss {0.15f*cscale}
Cw_m2 m2 vss {0.15f*cscale}
Cw_m1 m1 vss {0.15f*cscale}
Cw_m0 m0 vss {0.15f*cscale}
.ends thrdac
