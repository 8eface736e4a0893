Unaroll slicer: threshold and trim DACs at DC, thp/thn at every h1 code of both signs and at the other codes
* thrdac and trimdac on one pair of threshold nodes, as in slice.sp and errslice.sp, each with its unused
* iref port tied to ground as the levels above tie it to vss. Every code pin is driven through 1 kohm, a
* register's output resistance (the DACs buffer their codes, so the pins draw no current). The codes are
* static in the lane, so the DACs are solved at DC, one operating point per code (plain sources on the
* code inputs, altered between points):
*   - h1 codes 0..64 at s = 0 (the P slicer, trim 0); code 64 sets b6, the first error-DAC code above
*     the h1 range; h1 codes 0..63 at s = 1 (the N slicer);
*   - error-DAC codes 128, 192, 255 (s = 0), and the trim at +63 and -63 with h1 code 0.
* Printed: thp_K, thn_K for K = 0..64, thp_nK, thn_nK for K = 0..63, thp_e128 ... thp_tp63, thp_tn63 (and
* thn_), and dac_idd_ua: the power that vdd and the code sources deliver to both DACs at the last point
* (trim -63, h1 code 0), over vdd.
*
* Convergence: the ASAP7 devices have internal drain and source nodes behind 1 mohm, and with the default
* tolerances an operating point can stop at a false solution that violates KCL by tens of uA (seen here:
* a thrdac inverter output at 0.75 V with vdd at 0.7 V, code 51, as the first solve of a fresh operating
* point; a .dc sweep over the codes met five such points). A relative tolerance of 1e-5 with a homotopy from
* zero at every code gives the exact linear result at all 65 codes at every corner: gmin stepping (noopiter)
* did first; source stepping (optran below) gives the same thp/thn to the printed 1 uV at every code and
* corner in 40 % of the time (doc/design-notes.md).
.include header.spice
.include cells.spice
.options reltol=1e-5

Vdd vdd 0 {vdd}

* codes: thrdac s b7..b0; trimdac ts t5..t0; each source behind the register's 1 kohm
Vs rs 0 0
Rs_reg rs s 1k
V7 rb7 0 0
R7_reg rb7 b7 1k
V6 rb6 0 0
R6_reg rb6 b6 1k
V5 rb5 0 0
R5_reg rb5 b5 1k
V4 rb4 0 0
R4_reg rb4 b4 1k
V3 rb3 0 0
R3_reg rb3 b3 1k
V2 rb2 0 0
R2_reg rb2 b2 1k
V1 rb1 0 0
R1_reg rb1 b1 1k
V0 rb0 0 0
R0_reg rb0 b0 1k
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

xth s b7 b6 b5 b4 b3 b2 b1 b0 0 thp thn vdd 0 thrdac
xtr ts t5 t4 t3 t2 t1 t0 0 thp thn vdd 0 trimdac
* the slice's wires on the threshold nodes (slice.sp)
Cw_thp thp 0 {0.15f*cscale}
Cw_thn thn 0 {0.15f*cscale}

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
* h1 codes 0..64: bits of the code onto v0..v6 (b7 stays 0)
let c = 0
while c < 65
  let r = c
  foreach src v0 v1 v2 v3 v4 v5 v6
    let x = $vhs*(r - 2*floor(r/2))
    let r = floor(r/2)
    alter $src dc = $&x
  end
  op
  set lp = ( $lp $&v(thp) )
  set ln = ( $ln $&v(thn) )
  let c = c + 1
end
* the N slicer's sign: h1 codes 0..63 at s = 1
alter v6 dc = 0
alter vs dc = $vhs
set lpn = ( )
set lnn = ( )
let c = 0
while c < 64
  let r = c
  foreach src v0 v1 v2 v3 v4 v5
    let x = $vhs*(r - 2*floor(r/2))
    let r = floor(r/2)
    alter $src dc = $&x
  end
  op
  set lpn = ( $lpn $&v(thp) )
  set lnn = ( $lnn $&v(thn) )
  let c = c + 1
end
alter vs dc = 0
* error code 128 = b7
foreach src v6 v5 v4 v3 v2 v1 v0
  alter $src dc = 0
end
alter v7 dc = $vhs
op
set p128 = "$&v(thp)"
set n128 = "$&v(thn)"
* 192 = b7 b6
alter v6 dc = $vhs
op
set p192 = "$&v(thp)"
set n192 = "$&v(thn)"
* 255
foreach src v5 v4 v3 v2 v1 v0
  alter $src dc = $vhs
end
op
set p255 = "$&v(thp)"
set n255 = "$&v(thn)"
* trim +63 and -63 at h1 code 0
alter v7 dc = 0
alter v6 dc = 0
foreach src v5 v4 v3 v2 v1 v0
  alter $src dc = 0
end
foreach src vt5 vt4 vt3 vt2 vt1 vt0
  alter $src dc = $vhs
end
op
set ptp = "$&v(thp)"
set ntp = "$&v(thn)"
alter vts dc = $vhs
op
set ptn = "$&v(thp)"
set ntn = "$&v(thn)"
* power from vdd and from the code sources at the last point (trim -63, h1 code 0), over vdd
let p = -$vhs*i(vdd)
let p = p - v(rs)*i(vs)
let p = p - v(rb7)*i(v7)
let p = p - v(rb6)*i(v6)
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
echo "thp_e128 = $p128"
echo "thn_e128 = $n128"
echo "thp_e192 = $p192"
echo "thn_e192 = $n192"
echo "thp_e255 = $p255"
echo "thn_e255 = $n255"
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
