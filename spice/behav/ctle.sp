* ctle (behavioural twin): the transistor CTLE's small-signal circuit at tt, same ports.
*
* Each side of the source-degenerated pair is a voltage-controlled current source with the pair's
* operating-point gm and gds (tt, 25 C), with the device capacitances that shape the response as plain
* capacitors; the degeneration, the switched zero capacitors and the loads are the transistor block's own
* {R*rscale} and {C*cscale} values. Half circuit, as in doc/notes/ctle.md:
*
*   H(s) = gm*ZL / (1 + (gm + s*Cgs)*Zs),   Zs = (Rs/2) || 1/(s*Cs),   ZL = RL || 1/(s*CL)
*
* Device values (transistor block at tt, from its operating point; they do not follow the corner):
*   pair, 300 fins slvt at 0.678 mA:  gm 13.78 mS, gds 0.38 mS, Cgs 7.1 fF, Cgd 3.4 fF, Cdd 3.4 fF
*   tail, 120 fins rvt:               set by the common-mode servo to put 2/7 vdd on the loads (the output
*                                     common mode at vcm), gds 0.32 mS, Cdd 1.4 fF on the source node
*   code switches, lvt, 0.7 V gate:   on 26.6 / 53 / 106 ohm (200 / 100 / 50 fins); off 8.3 / 4.1 / 2.1 fF
*                                     and 0.54 / 0.27 / 0.13 uS
*   pass gate + gate ties:            about 20 fF of input per side at the pad
* The code switches are B-source conductances (the FETs' on and off gds, static) and the calibration
* select a B-source.
* Device capacitances are fixed values (a transistor's capacitance is no on-die capacitor: no cscale).
* Ports and senses as spice/ctle.sp: outp - outn follows inp - inn; cal = vdd ties the gates to vcm.
.subckt ctle inp inn outp outn c2 c1 c0 cal vcm iref vdd vss

* input: the pad sees the pair's gate capacitance through the pass gate (device value, no spread)
Cinp inp vss 20f
Cinn inn vss 20f
* gates: the pad in normal mode, vcm in calibration (static select)
Bsp sgp vss v = v(cal, vss) > 0.5*v(vdd, vss) ? v(vcm, vss) : v(inp, vss)
Bsn sgn vss v = v(cal, vss) > 0.5*v(vdd, vss) ? v(vcm, vss) : v(inn, vss)
* the pass gate's on resistance, 180 ohm (48 fins pmos_slvt with 8 fins nmos_slvt at 0.5 V)
Bpgp sgp gp i = 5.56m*v(sgp, gp)
Bpgn sgn gn i = 5.56m*v(sgn, gn)

* bias and common-mode servo: iref sinks into its diode (0.40 V at 20 uA); the tails carry what puts
* vdd - vcm on the loads, with their gds (0.32 mS at the sources' 0.268 V), which sits across Rs/2 in the
* half circuit
Rdio iref vss 20.2k
* the servo tail's drain, 0.29 V under vcm, for the benches' headroom figure
Bot ot vss v = v(vcm, vss) - 0.288
Btlp sp vss i = (v(vdd, vss) - v(vcm, vss))/(295*rscale) + 0.324m*(v(sp, vss) - 0.268)
Btln sn vss i = (v(vdd, vss) - v(vcm, vss))/(295*rscale) + 0.324m*(v(sn, vss) - 0.268)
Cslp sp vss 1.4f
Csln sn vss 1.4f

* pair: drain current gm*vgs + gds*vds about the operating point (0.678 mA at vgs 0.232 V, vds 0.232 V)
Bpi outn sp i = 0.678m + 13.78m*(v(gp, sp) - 0.232) + 0.377m*(v(outn, sp) - 0.232)
Bni outp sn i = 0.678m + 13.78m*(v(gn, sn) - 0.232) + 0.377m*(v(outp, sn) - 0.232)
Cgsp gp sp 7.1f
Cgsn gn sn 7.1f
Cgdp gp outn 3.4f
Cgdn gn outp 3.4f
Cddp outn vss 3.4f
Cddn outp vss 3.4f

* loads and degeneration: the transistor block's values
RLp vdd outp {295*rscale}
RLn vdd outn {295*rscale}
Rs sp sn {650*rscale}

* switched zero capacitors: Cs in series with the switch: its on conductance, or its off capacitance
C2p sp x2p {220f*cscale}
B2p x2p vss i = (v(c2, vss) > 0.5*v(vdd, vss) ? 37.6m : 0.54u)*v(x2p, vss)
Co2p x2p vss 8.3f
C2n sn x2n {220f*cscale}
B2n x2n vss i = (v(c2, vss) > 0.5*v(vdd, vss) ? 37.6m : 0.54u)*v(x2n, vss)
Co2n x2n vss 8.3f
C1p sp x1p {110f*cscale}
B1p x1p vss i = (v(c1, vss) > 0.5*v(vdd, vss) ? 18.8m : 0.27u)*v(x1p, vss)
Co1p x1p vss 4.1f
C1n sn x1n {110f*cscale}
B1n x1n vss i = (v(c1, vss) > 0.5*v(vdd, vss) ? 18.8m : 0.27u)*v(x1n, vss)
Co1n x1n vss 4.1f
C0p sp x0p {55f*cscale}
B0p x0p vss i = (v(c0, vss) > 0.5*v(vdd, vss) ? 9.4m : 0.13u)*v(x0p, vss)
Co0p x0p vss 2.1f
C0n sn x0n {55f*cscale}
B0n x0n vss i = (v(c0, vss) > 0.5*v(vdd, vss) ? 9.4m : 0.13u)*v(x0n, vss)
Co0n x0n vss 2.1f

* wire load on every net inside, as in the transistor block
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
.ends ctle
