Unaroll errslice at DC: its threshold nodes at code 0, at each bit of the threshold alone, at 192 and 255
* The error slicer as rx.sp has it (spice/errslice.sp: StrongARM, thrdac with its own code buffers, and
* trimdac on its threshold nodes), so a wrong wire of the level above shows here. Every code pin is driven
* through 1 kohm, trim at 0, the StrongARM in reset (clock low) with its inputs at the summer's common
* mode. One operating point per code, sign 0: 0, 1, 2, 4, ... 128 (each bit alone), 192 and 255. The
* threshold at any other code is the sum of the bits' steps (meas_slicer.err_table); code 255 checks the
* sum.
* Printed: dv_eK_mv = thp - thn in mV, for K in 0 1 2 4 8 16 32 64 128 255; thp_eK and thn_eK in V for
* K in 64 128 192 255, the levels at which benches/slicer_trip.sp measures the StrongARM's trip points.
* Convergence: as benches/slicer_dac.sp (source stepping at every code, reltol 1e-5).
.include header.spice
.include cells.spice
.include levels.spice
.options reltol=1e-5

Vdd vdd 0 {vdd}
Vcm cm 0 {vdd*5/7}
Vck ck 0 0

* codes: sign, t7..t0, trim sign and tr5..tr0, each behind the register's 1 kohm
Vs rs 0 0
Rs_reg rs ts 1k
V7 r7 0 0
R7_reg r7 t7 1k
V6 r6 0 0
R6_reg r6 t6 1k
V5 r5 0 0
R5_reg r5 t5 1k
V4 r4 0 0
R4_reg r4 t4 1k
V3 r3 0 0
R3_reg r3 t3 1k
V2 r2 0 0
R2_reg r2 t2 1k
V1 r1 0 0
R1_reg r1 t1 1k
V0 r0 0 0
R0_reg r0 t0 1k
Vtr rtr 0 0
Rtrs_reg rtr trs 1k
Rtr5_reg rtr tr5 1k
Rtr4_reg rtr tr4 1k
Rtr3_reg rtr tr3 1k
Rtr2_reg rtr tr2 1k
Rtr1_reg rtr tr1 1k
Rtr0_reg rtr tr0 1k

xe cm cm ck e eb ts t7 t6 t5 t4 t3 t2 t1 t0 trs tr5 tr4 tr3 tr2 tr1 tr0 vdd 0 errslice

.control
* figures echoed at the end (see benches/slicer_dac.sp)
optran 0 0 1 0 0 0
op
let vh = v(vdd)
set vhs = "$&vh"
let dv = 1e3*(v(xe.thp) - v(xe.thn))
set d0 = "$&dv"
* each bit alone
alter v0 dc = $vhs
op
let dv = 1e3*(v(xe.thp) - v(xe.thn))
set d1 = "$&dv"
alter v0 dc = 0
alter v1 dc = $vhs
op
let dv = 1e3*(v(xe.thp) - v(xe.thn))
set d2 = "$&dv"
alter v1 dc = 0
alter v2 dc = $vhs
op
let dv = 1e3*(v(xe.thp) - v(xe.thn))
set d4 = "$&dv"
alter v2 dc = 0
alter v3 dc = $vhs
op
let dv = 1e3*(v(xe.thp) - v(xe.thn))
set d8 = "$&dv"
alter v3 dc = 0
alter v4 dc = $vhs
op
let dv = 1e3*(v(xe.thp) - v(xe.thn))
set d16 = "$&dv"
alter v4 dc = 0
alter v5 dc = $vhs
op
let dv = 1e3*(v(xe.thp) - v(xe.thn))
set d32 = "$&dv"
alter v5 dc = 0
alter v6 dc = $vhs
op
let dv = 1e3*(v(xe.thp) - v(xe.thn))
set d64 = "$&dv"
set p64 = "$&v(xe.thp)"
set n64 = "$&v(xe.thn)"
alter v6 dc = 0
alter v7 dc = $vhs
op
let dv = 1e3*(v(xe.thp) - v(xe.thn))
set d128 = "$&dv"
set p128 = "$&v(xe.thp)"
set n128 = "$&v(xe.thn)"
* 192
alter v6 dc = $vhs
op
set p192 = "$&v(xe.thp)"
set n192 = "$&v(xe.thn)"
alter v6 dc = 0
alter v7 dc = 0
* 255
foreach src v0 v1 v2 v3 v4 v5 v6 v7
  alter $src dc = $vhs
end
op
let dv = 1e3*(v(xe.thp) - v(xe.thn))
set d255 = "$&dv"
set p255 = "$&v(xe.thp)"
set n255 = "$&v(xe.thn)"
echo "dv_e0_mv = $d0"
echo "dv_e1_mv = $d1"
echo "dv_e2_mv = $d2"
echo "dv_e4_mv = $d4"
echo "dv_e8_mv = $d8"
echo "dv_e16_mv = $d16"
echo "dv_e32_mv = $d32"
echo "dv_e64_mv = $d64"
echo "dv_e128_mv = $d128"
echo "dv_e255_mv = $d255"
echo "thp_e64 = $p64"
echo "thn_e64 = $n64"
echo "thp_e128 = $p128"
echo "thn_e128 = $n128"
echo "thp_e192 = $p192"
echo "thn_e192 = $n192"
echo "thp_e255 = $p255"
echo "thn_e255 = $n255"
.endc
.end
