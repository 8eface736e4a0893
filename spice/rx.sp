* rx: the Unaroll receiver slice, pad to 4:8 demux output (ports and codes: doc/interfaces.md)
* The static codes are global nets, not ports: ngspice 45 connects a subcircuit's ports wrongly past its
* 100th, without a word, and rx with every code as a port had 116.
.global cd_c2 cd_c1 cd_c0 cd_cal cd_h1_5 cd_h1_4 cd_h1_3 cd_h1_2 cd_h1_1 cd_h1_0 cd_h2s cd_h2_4 cd_h2_3 cd_h2_2
+ cd_h2_1 cd_h2_0 cd_h3s cd_h3_4 cd_h3_3 cd_h3_2 cd_h3_1 cd_h3_0 cd_frc cd_fsel cd_ts cd_t7 cd_t6 cd_t5
+ cd_t4 cd_t3 cd_t2 cd_t1 cd_t0 cd_trs cd_tr5 cd_tr4 cd_tr3 cd_tr2 cd_tr1 cd_tr0 cd_s0ps cd_s0p5
+ cd_s0p4 cd_s0p3 cd_s0p2 cd_s0p1 cd_s0p0 cd_s0ns cd_s0n5 cd_s0n4 cd_s0n3 cd_s0n2 cd_s0n1 cd_s0n0 cd_s1ps cd_s1p5
+ cd_s1p4 cd_s1p3 cd_s1p2 cd_s1p1 cd_s1p0 cd_s1ns cd_s1n5 cd_s1n4 cd_s1n3 cd_s1n2 cd_s1n1 cd_s1n0 cd_s2ps cd_s2p5
+ cd_s2p4 cd_s2p3 cd_s2p2 cd_s2p1 cd_s2p0 cd_s2ns cd_s2n5 cd_s2n4 cd_s2n3 cd_s2n2 cd_s2n1 cd_s2n0 cd_s3ps cd_s3p5
+ cd_s3p4 cd_s3p3 cd_s3p2 cd_s3p1 cd_s3p0 cd_s3ns cd_s3n5 cd_s3n4 cd_s3n3 cd_s3n2 cd_s3n1 cd_s3n0
.subckt rx padp padn ck0in ck90in ck180in ck270in q7 q6 q5 q4 q3 q2 q1 q0 eq1 eq0 clkb clkw vdd vss

* front end
xterm padp padn vcm vdd vss term
xctle padp padn xp xn cd_c2 cd_c1 cd_c0 cd_cal vcm ictle vdd vss ctle

* bias: 20 uA into the CTLE and each summer
xbias ictle isum0 isum1 isum2 isum3 vdd vss bias

* clock buffers, one per phase
xcb0 ck0in ck0 vdd vss clkbuf
xcb1 ck90in ck90 vdd vss clkbuf
xcb2 ck180in ck180 vdd vss clkbuf
xcb3 ck270in ck270 vdd vss clkbuf

* h1 code buffers: one set drives the rails of the eight h1 networks (two a slice); bits 7 and 6 tied
* off. The rails' cost (IR drop, kickback through them) is in spice/thrdac_buffers.sp.
xh1 vss vss cd_h1_5 cd_h1_4 cd_h1_3 cd_h1_2 cd_h1_1 cd_h1_0 h1o7 h1o6 h1o5 h1o4 h1o3 h1o2 h1o1 h1o0
+ h1p7 h1p6 h1p5 h1p4 h1p3 h1p2 h1p1 h1p0 vdd vss thrdac_buffers networks=8

* four slices: (inp inn ck sel d db d2 d2b d3 d3b h1 rails trimP trimN h2 h3 frc fsel sump sumn iref)
xs0 xp xn ck0 d3 d0 d0b d2 d2b d1 d1b
+ h1o7 h1o6 h1o5 h1o4 h1o3 h1o2 h1o1 h1o0 h1p7 h1p6 h1p5 h1p4 h1p3 h1p2 h1p1 h1p0
+ cd_s0ps cd_s0p5 cd_s0p4 cd_s0p3 cd_s0p2 cd_s0p1 cd_s0p0 cd_s0ns cd_s0n5 cd_s0n4 cd_s0n3 cd_s0n2 cd_s0n1 cd_s0n0
+ cd_h2s cd_h2_4 cd_h2_3 cd_h2_2 cd_h2_1 cd_h2_0 cd_h3s cd_h3_4 cd_h3_3 cd_h3_2 cd_h3_1 cd_h3_0 cd_frc cd_fsel sum0p sum0n isum0 vdd vss slice
xs1 xp xn ck90 d0 d1 d1b d3 d3b d2 d2b
+ h1o7 h1o6 h1o5 h1o4 h1o3 h1o2 h1o1 h1o0 h1p7 h1p6 h1p5 h1p4 h1p3 h1p2 h1p1 h1p0
+ cd_s1ps cd_s1p5 cd_s1p4 cd_s1p3 cd_s1p2 cd_s1p1 cd_s1p0 cd_s1ns cd_s1n5 cd_s1n4 cd_s1n3 cd_s1n2 cd_s1n1 cd_s1n0
+ cd_h2s cd_h2_4 cd_h2_3 cd_h2_2 cd_h2_1 cd_h2_0 cd_h3s cd_h3_4 cd_h3_3 cd_h3_2 cd_h3_1 cd_h3_0 cd_frc cd_fsel sum1p sum1n isum1 vdd vss slice
xs2 xp xn ck180 d1 d2 d2b d0 d0b d3 d3b
+ h1o7 h1o6 h1o5 h1o4 h1o3 h1o2 h1o1 h1o0 h1p7 h1p6 h1p5 h1p4 h1p3 h1p2 h1p1 h1p0
+ cd_s2ps cd_s2p5 cd_s2p4 cd_s2p3 cd_s2p2 cd_s2p1 cd_s2p0 cd_s2ns cd_s2n5 cd_s2n4 cd_s2n3 cd_s2n2 cd_s2n1 cd_s2n0
+ cd_h2s cd_h2_4 cd_h2_3 cd_h2_2 cd_h2_1 cd_h2_0 cd_h3s cd_h3_4 cd_h3_3 cd_h3_2 cd_h3_1 cd_h3_0 cd_frc cd_fsel sum2p sum2n isum2 vdd vss slice
xs3 xp xn ck270 d2 d3 d3b d1 d1b d0 d0b
+ h1o7 h1o6 h1o5 h1o4 h1o3 h1o2 h1o1 h1o0 h1p7 h1p6 h1p5 h1p4 h1p3 h1p2 h1p1 h1p0
+ cd_s3ps cd_s3p5 cd_s3p4 cd_s3p3 cd_s3p2 cd_s3p1 cd_s3p0 cd_s3ns cd_s3n5 cd_s3n4 cd_s3n3 cd_s3n2 cd_s3n1 cd_s3n0
+ cd_h2s cd_h2_4 cd_h2_3 cd_h2_2 cd_h2_1 cd_h2_0 cd_h3s cd_h3_4 cd_h3_3 cd_h3_2 cd_h3_1 cd_h3_0 cd_frc cd_fsel sum3p sum3n isum3 vdd vss slice

* error slicer on summer 0's branch, phase 0
xes sum0p sum0n ck0 e eb cd_ts cd_t7 cd_t6 cd_t5 cd_t4 cd_t3 cd_t2 cd_t1 cd_t0 cd_trs cd_tr5 cd_tr4 cd_tr3 cd_tr2 cd_tr1 cd_tr0 vdd vss errslice

* 4:8 demux
xdmx d0 d1 d2 d3 e ck0 ck90 ck180 ck270 q7 q6 q5 q4 q3 q2 q1 q0 eq1 eq0 clkb clkw vdd vss demux

* wires that cross between slices
Cw_xp xp vss {1f*cscale}
Cw_xn xn vss {1f*cscale}
Cw_ck0 ck0 vss {1f*cscale}
Cw_ck90 ck90 vss {1f*cscale}
Cw_ck180 ck180 vss {1f*cscale}
Cw_ck270 ck270 vss {1f*cscale}
Cw_sum0p sum0p vss {1f*cscale}
Cw_sum0n sum0n vss {1f*cscale}
Cw_ictle ictle vss {1f*cscale}
Cw_isum0 isum0 vss {1f*cscale}
Cw_isum1 isum1 vss {1f*cscale}
Cw_isum2 isum2 vss {1f*cscale}
Cw_isum3 isum3 vss {1f*cscale}
Cw_h1o7 h1o7 vss {1f*cscale}
Cw_h1o6 h1o6 vss {1f*cscale}
Cw_h1o5 h1o5 vss {1f*cscale}
Cw_h1o4 h1o4 vss {1f*cscale}
Cw_h1o3 h1o3 vss {1f*cscale}
Cw_h1o2 h1o2 vss {1f*cscale}
Cw_h1o1 h1o1 vss {1f*cscale}
Cw_h1o0 h1o0 vss {1f*cscale}
Cw_h1p7 h1p7 vss {1f*cscale}
Cw_h1p6 h1p6 vss {1f*cscale}
Cw_h1p5 h1p5 vss {1f*cscale}
Cw_h1p4 h1p4 vss {1f*cscale}
Cw_h1p3 h1p3 vss {1f*cscale}
Cw_h1p2 h1p2 vss {1f*cscale}
Cw_h1p1 h1p1 vss {1f*cscale}
Cw_h1p0 h1p0 vss {1f*cscale}
* wires local to this level
Cw_vcm vcm vss {0.15f*cscale}
Cw_padp padp vss {0.15f*cscale}
Cw_padn padn vss {0.15f*cscale}
.ends rx
