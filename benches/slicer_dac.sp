Unaroll slicer: threshold and trim DACs at DC, thp/thn at every h1 code and at the measured codes
* thrdac and trimdac on one pair of threshold nodes, as in slice.sp and errslice.sp, each with its own
* 20 uA reference from vdd. The codes are static in the lane, so the DACs are solved at DC:
*   - h1 codes 0..64 (s = 0, trim 0) by a DC sweep of a code voltage whose bits the B-sources take
*     (bit k of round(code); code 64 sets b6, the first error-DAC code above the h1 range);
*   - error-DAC codes 128, 192, 255 (s = 0), h1 code 63 at s = 1 (the N slicer), and the trim at +63
*     and -63 with h1 code 0, each an operating point.
* Printed: thp_K, thn_K for K = 0..64, then thp_e128 ... and thp_n63, thp_tp63, thp_tn63 (and thn_).
.include header.spice
.include cells.spice

Vdd vdd 0 {vdd}
Iref1 vdd iref1 20u
Iref2 vdd iref2 20u

* codes: thrdac s b7..b0 from the code voltage; trimdac sign ts and magnitude from tcode
Vcode code 0 0
Vs s 0 0
Vts ts 0 0
* bits: bit k of the code voltage for the sweep (read at code + 0.5, so floor() never sits on an integer,
* where its derivative breaks the solve), in series with a plain source per bit for the other points,
* each solved from scratch with the code voltage at 0 (a from-scratch solve through the B-sources' floor()
* failed under mismatch)
B7 b7i 0 v = {vdd}*(floor((v(code)+0.5)/128) - 2*floor((v(code)+0.5)/256))
V7 b7 b7i 0
B6 b6i 0 v = {vdd}*(floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
V6 b6 b6i 0
B5 b5i 0 v = {vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
V5 b5 b5i 0
B4 b4i 0 v = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
V4 b4 b4i 0
B3 b3i 0 v = {vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
V3 b3 b3i 0
B2 b2i 0 v = {vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
V2 b2 b2i 0
B1 b1i 0 v = {vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
V1 b1 b1i 0
B0 b0i 0 v = {vdd}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
V0 b0 b0i 0
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

xth s b7 b6 b5 b4 b3 b2 b1 b0 iref1 thp thn vdd 0 thrdac
xtr ts t5 t4 t3 t2 t1 t0 iref2 thp thn vdd 0 trimdac
* the slice's wires on the threshold nodes (slice.sp)
Cw_thp thp 0 {0.15f*cscale}
Cw_thn thn 0 {0.15f*cscale}
* starting guesses for the operating points (a from-scratch solve of the servo met singular matrices
* under mismatch without them)
.nodeset v(thp)={5/7*vdd} v(thn)={5/7*vdd}

.control
* h1 codes 0..64 in one sweep of the code (each point starts from the last one's solution)
dc vcode 0 64 1
let vp = v(thp)
let vn = v(thn)
let vdv = v(vdd)
let vh = vdv[0]
set vhs = "$&vh"
let i = 0
while i < 65
  let xp = vp[i]
  let xn = vn[i]
  echo "thp_$&i = $&xp"
  echo "thn_$&i = $&xn"
  let i = i + 1
end
alter vcode dc = 0
* error code 128 = b7
alter v7 dc = $vhs
op
echo "thp_e128 = $&v(thp)"
echo "thn_e128 = $&v(thn)"
* 192 = b7 b6
alter v6 dc = $vhs
op
echo "thp_e192 = $&v(thp)"
echo "thn_e192 = $&v(thn)"
* 255
alter v5 dc = $vhs
alter v4 dc = $vhs
alter v3 dc = $vhs
alter v2 dc = $vhs
alter v1 dc = $vhs
alter v0 dc = $vhs
op
echo "thp_e255 = $&v(thp)"
echo "thn_e255 = $&v(thn)"
* the N slicer's sign at h1 code 63 = b5..b0
alter v7 dc = 0
alter v6 dc = 0
alter vs dc = $vhs
op
echo "thp_n63 = $&v(thp)"
echo "thn_n63 = $&v(thn)"
* trim +63 and -63 at h1 code 0
alter vs dc = 0
alter v5 dc = 0
alter v4 dc = 0
alter v3 dc = 0
alter v2 dc = 0
alter v1 dc = 0
alter v0 dc = 0
alter vt5 dc = $vhs
alter vt4 dc = $vhs
alter vt3 dc = $vhs
alter vt2 dc = $vhs
alter vt1 dc = $vhs
alter vt0 dc = $vhs
op
echo "thp_tp63 = $&v(thp)"
echo "thn_tp63 = $&v(thn)"
alter vts dc = $vhs
op
echo "thp_tn63 = $&v(thp)"
echo "thn_tn63 = $&v(thn)"
* supply current at the last point (trim -63, h1 0): both DACs and their references
let idd = -1e6*i(vdd)
echo "dac_idd_ua = $&idd"
.endc
.end
