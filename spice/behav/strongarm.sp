* strongarm (behavioural twin of spice/strongarm.sp, same ports): a comparator sampled on clk's rising
* edge, held until the next one.
*
*   outp = 1 when (inp - inn) - k*(thp - thn) > 0 at the edge, k = 1.62 (the transistor slicer's gain
*   from thp - thn at tt behind the summer's output, h1 codes 0..63); outn = !outp.
*
* The decision is the input's side when clk crosses vdd/2 (a master-slave pair of 1 ps trackers; the
* transistor slicer's aperture at its pins is 2 to 4 ps after clk's 50 %), and reaches the outputs
* through a 35 ps RC: clk 50 % to output 50 % about 25 ps, the transistor slicer's 20 to 34 ps over
* the corners. No offset, noise or metastability: a tie decides 0. The input loads are capacitances of the transistor slicer's gates
* (estimates: 0.5 fF on each input, 0.7 fF on each threshold node, 2 fF on clk).
.subckt strongarm inp inn clk outp outn thp thn vdd vss wire=1 wbn=3 wbp=5
* wbn, wbp: the transistor slicer's SR-latch inverter sizes; the twin has no such stage
.param kthr=1.62
Cinp inp vss 0.5f
Cinn inn vss 0.5f
Cthp thp vss 0.7f
Cthn thn vss 0.7f
Cclk clk vss 2f
* master: follows the decision's sign while clk is below vdd/2 (1 ps), holds from clk's 50 % on
Cm m vss 1f
Rm m vss 1G
Bm vss m i = 1m*(v(clk,vss) < v(vdd,vss)/2 ? 1 : 0)*((v(inp,inn) - kthr*v(thp,thn) > 0 ? v(vdd,vss) : 0) - v(m,vss))
* slave: takes the master's side while clk is above vdd/2 (1 ps), holds through the reset
Cq q vss 1f
Rqh q vss 1G
Bq vss q i = 1m*(v(clk,vss) > v(vdd,vss)/2 ? 1 : 0)*((v(m,vss) > v(vdd,vss)/2 ? v(vdd,vss) : 0) - v(q,vss))
* (1 Gohm on each holding node gives the operating point a DC path: a 1 ms hold)
* outputs through the 35 ps RC
Rq q qd 35k
Cqd qd vss 1f
Eoutp outp vss qd vss 1
Boutn outn vss v = v(vdd,vss) - v(qd,vss)
Cw_outp outp vss {0.15f*cscale*wire}
Cw_outn outn vss {0.15f*cscale*wire}
.ends strongarm
