* slice: one quarter-rate speculative DFE slice (ports: doc/interfaces.md)
.subckt slice inp inn ck sel d db d2 d2b d3 d3b
+ h1o7 h1o6 h1o5 h1o4 h1o3 h1o2 h1o1 h1o0 h1p7 h1p6 h1p5 h1p4 h1p3 h1p2 h1p1 h1p0
+ tps tp5 tp4 tp3 tp2 tp1 tp0 tns tn5 tn4 tn3 tn2 tn1 tn0
+ h2s h2_4 h2_3 h2_2 h2_1 h2_0 h3s h3_4 h3_3 h3_2 h3_1 h3_0
+ frc fsel sump sumn iref vdd vss

* summer: CTLE output minus taps 2 and 3
xsum inp inn sump sumn d2 d2b d3 d3b h2s h2_4 h2_3 h2_2 h2_1 h2_0 h3s h3_4 h3_3 h3_2 h3_1 h3_0
+ iref vdd vss summer

* speculative pair: P decides against +h1, N against -h1
xsap sump sumn ck pp pn thpp thpn vdd vss strongarm wire={pair_wire}
xsan sump sumn ck np nn thnp thnn vdd vss strongarm wire={pair_wire}

* thresholds: h1 networks on the h1 rails from rx's one code-buffer set, and offset trims, summed on
* each slicer's nodes
xthp vss h1o7 h1o6 h1o5 h1o4 h1o3 h1o2 h1o1 h1o0
+ h1p7 h1p6 h1p5 h1p4 h1p3 h1p2 h1p1 h1p0 thpp thpn vdd vss thrdac_network
xthn vdd h1o7 h1o6 h1o5 h1o4 h1o3 h1o2 h1o1 h1o0
+ h1p7 h1p6 h1p5 h1p4 h1p3 h1p2 h1p1 h1p0 thnp thnn vdd vss thrdac_network
xtrp tps tp5 tp4 tp3 tp2 tp1 tp0 vss thpp thpn vdd vss trimdac
xtrn tns tn5 tn4 tn3 tn2 tn1 tn0 vss thnp thnn vdd vss trimdac

* mux-latch: d = frc ? (fsel ? P : N) : (sel ? P : N), transparent while ck is high
xmux pp np sel frc fsel ck d db vdd vss mux wire={pair_wire}

* wires between this slice's blocks
Cw_sump sump vss {0.15f*cscale}
Cw_sumn sumn vss {0.15f*cscale}
Cw_pp pp vss {0.15f*cscale*pair_wire}
Cw_pn pn vss {0.15f*cscale*pair_wire}
Cw_np np vss {0.15f*cscale*pair_wire}
Cw_nn nn vss {0.15f*cscale*pair_wire}
Cw_thpp thpp vss {0.15f*cscale}
Cw_thpn thpn vss {0.15f*cscale}
Cw_thnp thnp vss {0.15f*cscale}
Cw_thnn thnn vss {0.15f*cscale}
* the decision nets this slice's mux drives
Cw_d d vss {1f*cscale*pair_wire}
Cw_db db vss {1f*cscale*pair_wire}
.ends slice
