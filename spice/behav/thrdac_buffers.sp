* thrdac_buffers (behavioural twin of spice/thrdac_buffers.sp, same ports): ideal code buffers.
*
*   o_j = vdd for b_j low, 0 for b_j high; p_j = vdd - o_j
*
* The rails are ideal sources: no on-resistance, no pull-up, no current from the code inputs; networks is
* taken and not used. Codes read as 1 above vdd/2.
.subckt thrdac_buffers b7 b6 b5 b4 b3 b2 b1 b0 o7 o6 o5 o4 o3 o2 o1 o0 p7 p6 p5 p4 p3 p2 p1 p0 vdd vss
+ networks=1
Bo7 o7 vss v = v(b7,vss) > v(vdd,vss)/2 ? 0 : v(vdd,vss)
Bo6 o6 vss v = v(b6,vss) > v(vdd,vss)/2 ? 0 : v(vdd,vss)
Bo5 o5 vss v = v(b5,vss) > v(vdd,vss)/2 ? 0 : v(vdd,vss)
Bo4 o4 vss v = v(b4,vss) > v(vdd,vss)/2 ? 0 : v(vdd,vss)
Bo3 o3 vss v = v(b3,vss) > v(vdd,vss)/2 ? 0 : v(vdd,vss)
Bo2 o2 vss v = v(b2,vss) > v(vdd,vss)/2 ? 0 : v(vdd,vss)
Bo1 o1 vss v = v(b1,vss) > v(vdd,vss)/2 ? 0 : v(vdd,vss)
Bo0 o0 vss v = v(b0,vss) > v(vdd,vss)/2 ? 0 : v(vdd,vss)
Bp7 p7 vss v = v(vdd,vss) - v(o7,vss)
Bp6 p6 vss v = v(vdd,vss) - v(o6,vss)
Bp5 p5 vss v = v(vdd,vss) - v(o5,vss)
Bp4 p4 vss v = v(vdd,vss) - v(o4,vss)
Bp3 p3 vss v = v(vdd,vss) - v(o3,vss)
Bp2 p2 vss v = v(vdd,vss) - v(o2,vss)
Bp1 p1 vss v = v(vdd,vss) - v(o1,vss)
Bp0 p0 vss v = v(vdd,vss) - v(o0,vss)
.ends thrdac_buffers
