Unaroll slicer: the h1 path at DC, thp/thn of a P and an N slicer at every h1 code and at the trim's ends
* The h1 path as rx.sp and slice.sp have it: rx's one h1 code-buffer set (thrdac_buffers, networks=8,
* bits 7 and 6 tied off) with its rails' wire, and on the rails the eight slicers' thrdac_networks with
* their slices' wires. Slice 0's P network (s = 0) and N network (s = 1) are measured, each with its
* trimdac; the other six load the rails as in service, each with its trimdac's DC form at trim 0 (5/7 vdd
* behind 76 kohm x rscale + 1.8 kohm on each node), since their thp/thn reach the rails only through
* their networks' resistors. Every code pin is driven through 1 kohm, a register's output resistance
* (the buffers' inputs are gates, so the pins draw no current). The codes are static in the lane, so
* the path is solved at DC, one operating point per code (plain sources on the code inputs, altered
* between points):
*   - h1 codes 0..63: slice 0's P slicer (thp_K, thn_K) and N slicer (thp_nK, thn_nK), one point a code;
*   - the P slicer's trim at +63 and -63 with h1 code 0: thp_tp63, thn_tp63, thp_tn63, thn_tn63.
* The error DAC's levels come from benches/errslice_dac.sp. Printed as well: dac_idd_ua, one slicer's
* share of the h1 path's power at the last point (P trim -63, h1 code 0), over vdd: what the P slicer's
* network and trimdac draw from their supply (vdd0) and the code sources, and an eighth of what the
* buffers draw from theirs (vddb).
*
* Convergence: the ASAP7 devices have internal drain and source nodes behind 1 mohm, and with the default
* tolerances an operating point can stop at a false solution that violates KCL by tens of uA (seen here:
* a code-buffer output at 0.75 V with vdd at 0.7 V, code 51, as the first solve of a fresh operating
* point; a .dc sweep over the codes met five such points). A relative tolerance of 1e-5 with a homotopy from
* zero at every code gives the exact linear result at every code at every corner: gmin stepping (noopiter)
* did first; source stepping (optran below) gives the same thp/thn to the printed 1 uV at every code and
* corner in 40 % of the time (doc/design-notes.md).
.include header.spice
.include cells.spice
.include levels.spice
.options reltol=1e-5

Vdd vdd 0 {vdd}
Vdd0 vdd0 0 {vdd}
Vddb vddb 0 {vdd}
* the code pins at 0 that the bench does not step, each behind its own 1 kohm
Vz z 0 0
* the unmeasured trimdacs' level at trim 0
Vtcm tcm 0 {vdd*5/7}

* h1 codes h1_5..h1_0, each behind the register's 1 kohm
V5 rb5 0 0
R5_reg rb5 h5 1k
V4 rb4 0 0
R4_reg rb4 h4 1k
V3 rb3 0 0
R3_reg rb3 h3 1k
V2 rb2 0 0
R2_reg rb2 h2 1k
V1 rb1 0 0
R1_reg rb1 h1 1k
V0 rb0 0 0
R0_reg rb0 h0 1k

* the h1 code buffers, as in rx.sp, and the rails' wire across the slices
xh1 0 0 h5 h4 h3 h2 h1 h0 o7 o6 o5 o4 o3 o2 o1 o0
+ p7 p6 p5 p4 p3 p2 p1 p0 vddb 0 thrdac_buffers networks=8
Cw_o7 o7 0 {1f*cscale}
Cw_o6 o6 0 {1f*cscale}
Cw_o5 o5 0 {1f*cscale}
Cw_o4 o4 0 {1f*cscale}
Cw_o3 o3 0 {1f*cscale}
Cw_o2 o2 0 {1f*cscale}
Cw_o1 o1 0 {1f*cscale}
Cw_o0 o0 0 {1f*cscale}
Cw_p7 p7 0 {1f*cscale}
Cw_p6 p6 0 {1f*cscale}
Cw_p5 p5 0 {1f*cscale}
Cw_p4 p4 0 {1f*cscale}
Cw_p3 p3 0 {1f*cscale}
Cw_p2 p2 0 {1f*cscale}
Cw_p1 p1 0 {1f*cscale}
Cw_p0 p0 0 {1f*cscale}

* slice 0's P trim: ts t5..t0, each behind the register's 1 kohm
Vts rts 0 0
Rts_reg rts ts 1k
Vt5 rt5 0 0
Rt5_reg rt5 t5 1k
Vt4 rt4 0 0
Rt4_reg rt4 t4 1k
Vt3 rt3 0 0
Rt3_reg rt3 t3 1k
Vt2 rt2 0 0
Rt2_reg rt2 t2 1k
Vt1 rt1 0 0
Rt1_reg rt1 t1 1k
Vt0 rt0 0 0
Rt0_reg rt0 t0 1k

* the four slices' networks as in slice.sp (P: s = 0, N: s = 1) with the slice's wires on thp/thn
xnp0 0 o7 o6 o5 o4 o3 o2 o1 o0
+ p7 p6 p5 p4 p3 p2 p1 p0 thpp0 thpn0 vdd0 0 thrdac_network
xtp0 ts t5 t4 t3 t2 t1 t0 0 thpp0 thpn0 vdd0 0 trimdac
Cw_thpp0 thpp0 0 {0.15f*cscale}
Cw_thpn0 thpn0 0 {0.15f*cscale}
xnn0 vdd o7 o6 o5 o4 o3 o2 o1 o0
+ p7 p6 p5 p4 p3 p2 p1 p0 thnp0 thnn0 vdd 0 thrdac_network
xtn0 zns zn5 zn4 zn3 zn2 zn1 zn0 0 thnp0 thnn0 vdd 0 trimdac
Rzns z zns 1k
Rzn5 z zn5 1k
Rzn4 z zn4 1k
Rzn3 z zn3 1k
Rzn2 z zn2 1k
Rzn1 z zn1 1k
Rzn0 z zn0 1k
Cw_thnp0 thnp0 0 {0.15f*cscale}
Cw_thnn0 thnn0 0 {0.15f*cscale}
xnp1 0 o7 o6 o5 o4 o3 o2 o1 o0
+ p7 p6 p5 p4 p3 p2 p1 p0 thpp1 thpn1 vdd 0 thrdac_network
Rtpp1 tcm thpp1 {76k*rscale+1.8k}
Rtpn1 tcm thpn1 {76k*rscale+1.8k}
Cw_thpp1 thpp1 0 {0.15f*cscale}
Cw_thpn1 thpn1 0 {0.15f*cscale}
xnn1 vdd o7 o6 o5 o4 o3 o2 o1 o0
+ p7 p6 p5 p4 p3 p2 p1 p0 thnp1 thnn1 vdd 0 thrdac_network
Rtnp1 tcm thnp1 {76k*rscale+1.8k}
Rtnn1 tcm thnn1 {76k*rscale+1.8k}
Cw_thnp1 thnp1 0 {0.15f*cscale}
Cw_thnn1 thnn1 0 {0.15f*cscale}
xnp2 0 o7 o6 o5 o4 o3 o2 o1 o0
+ p7 p6 p5 p4 p3 p2 p1 p0 thpp2 thpn2 vdd 0 thrdac_network
Rtpp2 tcm thpp2 {76k*rscale+1.8k}
Rtpn2 tcm thpn2 {76k*rscale+1.8k}
Cw_thpp2 thpp2 0 {0.15f*cscale}
Cw_thpn2 thpn2 0 {0.15f*cscale}
xnn2 vdd o7 o6 o5 o4 o3 o2 o1 o0
+ p7 p6 p5 p4 p3 p2 p1 p0 thnp2 thnn2 vdd 0 thrdac_network
Rtnp2 tcm thnp2 {76k*rscale+1.8k}
Rtnn2 tcm thnn2 {76k*rscale+1.8k}
Cw_thnp2 thnp2 0 {0.15f*cscale}
Cw_thnn2 thnn2 0 {0.15f*cscale}
xnp3 0 o7 o6 o5 o4 o3 o2 o1 o0
+ p7 p6 p5 p4 p3 p2 p1 p0 thpp3 thpn3 vdd 0 thrdac_network
Rtpp3 tcm thpp3 {76k*rscale+1.8k}
Rtpn3 tcm thpn3 {76k*rscale+1.8k}
Cw_thpp3 thpp3 0 {0.15f*cscale}
Cw_thpn3 thpn3 0 {0.15f*cscale}
xnn3 vdd o7 o6 o5 o4 o3 o2 o1 o0
+ p7 p6 p5 p4 p3 p2 p1 p0 thnp3 thnn3 vdd 0 thrdac_network
Rtnp3 tcm thnp3 {76k*rscale+1.8k}
Rtnn3 tcm thnn3 {76k*rscale+1.8k}
Cw_thnp3 thnp3 0 {0.15f*cscale}
Cw_thnn3 thnn3 0 {0.15f*cscale}

.control
* each operating point by source stepping alone (no Newton from the last solution, no gmin stepping)
optran 0 0 1 0 0 0
* Every figure is echoed at the end, after the last operating point: ngspice writes its stepping notes to
* stderr, and one of them, written while a stdout line was half flushed, once split a figure in two.
op
let vh = v(vdd)
set vhs = "$&vh"
set lp = ( )
set ln = ( )
set lpn = ( )
set lnn = ( )
* h1 codes 0..63: bits of the code onto v0..v5; slice 0's P and N slicers at each
let c = 0
while c < 64
  let r = c
  foreach src v0 v1 v2 v3 v4 v5
    let x = $vhs*(r - 2*floor(r/2))
    let r = floor(r/2)
    alter $src dc = $&x
  end
  op
  set lp = ( $lp $&v(thpp0) )
  set ln = ( $ln $&v(thpn0) )
  set lpn = ( $lpn $&v(thnp0) )
  set lnn = ( $lnn $&v(thnn0) )
  let c = c + 1
end
* the P slicer's trim at +63 and -63, h1 code 0
foreach src v5 v4 v3 v2 v1 v0
  alter $src dc = 0
end
foreach src vt5 vt4 vt3 vt2 vt1 vt0
  alter $src dc = $vhs
end
op
set ptp = "$&v(thpp0)"
set ntp = "$&v(thpn0)"
alter vts dc = $vhs
op
set ptn = "$&v(thpp0)"
set ntn = "$&v(thpn0)"
* the P slicer's share: its network and trimdac, its code sources, an eighth of the buffers
let p = -$vhs*(i(vdd0) + i(vddb)/8)
let p = p - v(rb5)*i(v5)
let p = p - v(rb4)*i(v4)
let p = p - v(rb3)*i(v3)
let p = p - v(rb2)*i(v2)
let p = p - v(rb1)*i(v1)
let p = p - v(rb0)*i(v0)
let p = p - v(rts)*i(vts)
let p = p - v(rt5)*i(vt5)
let p = p - v(rt4)*i(vt4)
let p = p - v(rt3)*i(vt3)
let p = p - v(rt2)*i(vt2)
let p = p - v(rt1)*i(vt1)
let p = p - v(rt0)*i(vt0)
let idd = 1e6*p/$vhs
* the figures
let k = 0
foreach val $lp
  echo "thp_$&k = $val"
  let k = k + 1
end
let k = 0
foreach val $ln
  echo "thn_$&k = $val"
  let k = k + 1
end
let k = 0
foreach val $lpn
  echo "thp_n$&k = $val"
  let k = k + 1
end
let k = 0
foreach val $lnn
  echo "thn_n$&k = $val"
  let k = k + 1
end
echo "thp_tp63 = $ptp"
echo "thn_tp63 = $ntp"
echo "thp_tn63 = $ptn"
echo "thn_tn63 = $ntn"
echo "dac_idd_ua = $&idd"
.endc
.end
