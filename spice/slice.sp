* slice: one quarter-rate speculative DFE slice of the Unaroll receiver.
*
* summer(x - t2*d[n-2] - t3*d[n-3]) -> P StrongARM at +h1, N StrongARM at -h1 -> mux-latch (sel = d[n-1]
* from the previous slice, or forced in calibration) -> d[n].
*
* Ports
*   inp inn        CTLE output (crosses to all four slices: its wire is in rx.sp)
*   ck             this slice's buffered phase clock (wire in rx.sp)
*   sel            d of the previous slice (wire in the previous slice)
*   d db           this slice's decision, driven by the mux-latch; its wire is here: 1 fF*pair_wire
*   d2 d2b d3 d3b  decisions of slices k-2 and k-3 for taps 2 and 3 (wires in their own slices)
*   h1_5..h1_0     h1 magnitude; P's thrdac takes sign 0 (+h1), N's sign 1 (-h1)
*   tps tp5..tp0   offset trim of P (sign + 6 bits); tns tn5..tn0 the same for N
*   h2s h2_4..h2_0, h3s h3_4..h3_0   tap codes (shared by the four slices)
*   frc fsel       calibration force of the mux: frc=1 gives d = fsel ? P : N
*   sump sumn      the summer's output (slice 0 feeds the error slicer with it; wire in rx.sp)
*   iref           20 uA from the bias block in rx.sp, into the summer (wire in rx.sp)
*
* The DACs (thrdac, trimdac) are resistor networks that need no bias: their iref ports are tied to vss.
*
* Wire loads: nets between this slice's blocks carry 0.15 fF*cscale; the
* speculative pair's outputs into the mux carry it times pair_wire; the decision nets d/db that the mux
* drives carry 1 fF*cscale*pair_wire (they run to the next mux, the taps of two slices and the demux).
.subckt slice inp inn ck sel d db d2 d2b d3 d3b
+ h1_5 h1_4 h1_3 h1_2 h1_1 h1_0
+ tps tp5 tp4 tp3 tp2 tp1 tp0 tns tn5 tn4 tn3 tn2 tn1 tn0
+ h2s h2_4 h2_3 h2_2 h2_1 h2_0 h3s h3_4 h3_3 h3_2 h3_1 h3_0
+ frc fsel sump sumn iref vdd vss

* summer: CTLE output minus taps 2 and 3
xsum inp inn sump sumn d2 d2b d3 d3b h2s h2_4 h2_3 h2_2 h2_1 h2_0 h3s h3_4 h3_3 h3_2 h3_1 h3_0
+ iref vdd vss summer

* speculative pair: P decides against +h1, N against -h1
xsap sump sumn ck pp pn thpp thpn vdd vss strongarm wire={pair_wire}
xsan sump sumn ck np nn thnp thnn vdd vss strongarm wire={pair_wire}

* thresholds: h1 DACs (6 of 8 bits, top two tied off) and offset trims, summed on each slicer's nodes
xthp vss vss vss h1_5 h1_4 h1_3 h1_2 h1_1 h1_0 vss thpp thpn vdd vss thrdac
xthn vdd vss vss h1_5 h1_4 h1_3 h1_2 h1_1 h1_0 vss thnp thnn vdd vss thrdac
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
