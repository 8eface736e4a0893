ctle_cal: CTLE calibration isolation (design review R3), PRBS31 at 0.8 Vppd on the pads with cal on
* The bench driver (50 ohm per side, 100 nF coupling) drives the pads directly, with no channel between:
* the full 0.8 Vppd with 16 ps edges is the worst case a partner still sending can put on the pads.
* The CTLE runs at code 7 (most gain at high frequency) into its four summers, as in ctle_ac.sp, with
* the bias block as built.
* cal_src.spice, written by meas_ctle.measure_cal from benches/prbs.py, holds the B sources bsrcp and
* bsrcn: idle for the first 0.5 ns, then 64 PRBS31 bits (4 ns); the cal-on run ends at 4.5 ns, the
* cal-off run (a check of the bench, not a figure of merit) at 1.5 ns.
* First run cal = vdd: the residual differential at the CTLE outputs against its idle value, mean and
* worst, is the figure. Second run cal = 0, the same bits: the open path's swing, to show that the
* bench drives the pads (a residual read off a dead source is no result).
* Figures: cal_residual_mv (worst |residual|), cal_residual_mean_mv (mean residual), cal_pad_vppd_mv
* (peak-to-peak differential at the pads), cal_open_mv.
.include header.spice
.include cells.spice
.include levels.spice
.include cal_src.spice

Vddc vddc 0 dc {vdd}
Vddt vddt 0 dc {vdd}
Vdds vdds 0 dc {vdd}

* bias: the block as built
xbias iref is0 is1 is2 is3 vdds 0 bias
Cw_iref iref 0 {1f*cscale}

xdrv srcp srcn padp padn driver
xterm padp padn vcm vddt 0 term

Vcal ncal 0 dc 1
Bcal cal 0 v = v(ncal)*{vdd}
Vc2 c2 0 dc {vdd}
Vc1 c1 0 dc {vdd}
Vc0 c0 0 dc {vdd}

xctle padp padn outp outn c2 c1 c0 cal vcm iref vddc 0 ctle

.subckt sumload a b is vdd vss
Cwa a vss {1f*cscale}
Cwb b vss {1f*cscale}
Cwi is vss {1f*cscale}
*  summer inp inn outp outn d2  d2b d3  d3b h2s h2_4..h2_0          h3s h3_4..h3_0          iref vdd vss
xs       a   b   op   on   vdd vss vdd vss vss vss vss vss vss vss vss vss vss vss vss vss is   vdd vss summer
Cop op vss {2f*cscale}
Con on vss {2f*cscale}
.ends sumload
xl0 outp outn is0 vdds 0 sumload
xl1 outp outn is1 vdds 0 sumload
xl2 outp outn is2 vdds 0 sumload
xl3 outp outn is3 vdds 0 sumload

* Gear integration: with cal on the pads see only capacitance behind the driver's 100 nF, and the
* trapezoidal rule rang there (3 nV, 0.15 fs steps) at ss_hot_rlo after the CTLE's resize (doc/notes/ctle.md)
.options method=gear

.control
set num_threads=1
* cal on
tran 1p 4.5n 0 1p
let vd = v(outp) - v(outn)
meas tran idle find vd at=0.45n
let r = vd - idle
meas tran rmax max r from=0.5n to=4.5n
meas tran rmin min r from=0.5n to=4.5n
meas tran ravg avg r from=0.5n to=4.5n
let vpad = v(padp) - v(padn)
meas tran pmax max vpad from=0.5n to=4.5n
meas tran pmin min vpad from=0.5n to=4.5n
let worst = 1e3*max(abs(rmax), abs(rmin))
let mean = 1e3*ravg
let padpp = 1e3*(pmax - pmin)
echo "cal_residual_mv = $&worst"
echo "cal_residual_mean_mv = $&mean"
echo "cal_pad_vppd_mv = $&padpp"
destroy
* cal off, same bits
alter vcal dc = 0
tran 1p 1.5n 0 1p
let vd = v(outp) - v(outn)
meas tran idle find vd at=0.45n
let r = vd - idle
meas tran omax max r from=0.5n to=1.5n
meas tran omin min r from=0.5n to=1.5n
let open = 1e3*max(abs(omax), abs(omin))
echo "cal_open_mv = $&open"
.endc
.end
