ctle_ac: CTLE gain against frequency at every code, loaded by its four summers, with the bias as built
* The bench driver (50 ohm per side, AC coupled) drives the pads, so the gain is taken against the pad
* voltage, at 10 MHz (the low-frequency gain, written dc), 4 and 8 GHz. The bias block feeds the CTLE
* and the four summers through ammeters; each summer's output carries 2 fF*cscale for its StrongARMs.
* Each code's AC solves the operating point again. benches/meas_ctle.py runs the lines up to the code
* loop alone first and gives this deck that solution as .nodeset starting guesses: from them Newton
* converges at each code, where from its own start each took gmin stepping (1.3 s a code at tt).
* Figures: ctle_peak_cK_db (8 GHz over 10 MHz, code K), ctle_dc_cK_db, ctle_g4_cK_db, ctle_peak_db (code
* 7), ctle_cm_v, ctle_vcm_v, ctle_ma and ctle_mw (the CTLE's own supply; its iref comes from the bias
* block on the summers' supply); at the operating point
* bias_ictle_ua, bias_isumK_ua, summer_cmK_v (each summer's output common mode), ctle_servo_vds_v and
* summer_servo_vds_v (the servo tails' drain-source voltage, the least of the four summers).
.include header.spice
.include cells.spice
.include levels.spice

* supplies: the CTLE alone on vddc, so its current is read there
Vddc vddc 0 dc {vdd}
Vddt vddt 0 dc {vdd}
Vdds vdds 0 dc {vdd}

* bias: the block as built, each output through an ammeter
xbias bc bs0 bs1 bs2 bs3 vdds 0 bias
Vmc bc iref 0
Vms0 bs0 is0 0
Vms1 bs1 is1 0
Vms2 bs2 is2 0
Vms3 bs3 is3 0
Cw_iref iref 0 {1f*cscale}

* pads: the bench driver, 1 V differential AC at its sources
Vsp srcp 0 dc 0 ac 0.5
Vsn srcn 0 dc 0 ac 0.5 180
xdrv srcp srcn padp padn driver
xterm padp padn vcm vddt 0 term

* code and calibration (static levels); nb2..nb0 are the code bits, altered in the loop below
Vcal cal 0 dc 0
Vb2 nb2 0 dc 1
Vb1 nb1 0 dc 1
Vb0 nb0 0 dc 1
Bc2 c2 0 v = v(nb2)*{vdd}
Bc1 c1 0 v = v(nb1)*{vdd}
Bc0 c0 0 v = v(nb0)*{vdd}

xctle padp padn outp outn c2 c1 c0 cal vcm iref vddc 0 ctle

* four summers, one per slice, each behind its own wire; taps held at code 0 with steady decisions
.subckt sumload a b op on is vdd vss
Cwa a vss {1f*cscale}
Cwb b vss {1f*cscale}
Cwi is vss {1f*cscale}
*  summer inp inn outp outn d2  d2b d3  d3b h2s h2_4..h2_0          h3s h3_4..h3_0          iref vdd vss
xs       a   b   op   on   vdd vss vdd vss vss vss vss vss vss vss vss vss vss vss vss vss is   vdd vss summer
Cop op vss {2f*cscale}
Con on vss {2f*cscale}
.ends sumload
xl0 outp outn s0p s0n is0 vdds 0 sumload
xl1 outp outn s1p s1n is1 vdds 0 sumload
xl2 outp outn s2p s2n is2 vdds 0 sumload
xl3 outp outn s3p s3n is3 vdds 0 sumload

.control
set num_threads=1
op
let cm = (v(outp) + v(outn))/2
let vcmv = v(vcm)
let ima = -i(vddc)*1e3
let imw = -i(vddc)*v(vddc)*1e3
echo "ctle_cm_v = $&cm"
echo "ctle_vcm_v = $&vcmv"
echo "ctle_ma = $&ima"
echo "ctle_mw = $&imw"
let ib = i(vmc)*1e6
echo "bias_ictle_ua = $&ib"
let cvds = v(xctle.ot)
echo "ctle_servo_vds_v = $&cvds"
let svds = 1
foreach k 0 1 2 3
  let ib = i(vms{$k})*1e6
  echo "bias_isum{$k}_ua = $&ib"
  let sc = (v(s{$k}p) + v(s{$k}n))/2
  echo "summer_cm{$k}_v = $&sc"
  let svds = min(svds, v(xl{$k}.xs.ot))
end
echo "summer_servo_vds_v = $&svds"
foreach code 0 1 2 3 4 5 6 7
  let b2 = floor($code/4)
  let b1 = floor(($code - 4*b2)/2)
  let b0 = $code - 4*b2 - 2*b1
  alter vb2 dc = $&b2
  alter vb1 dc = $&b1
  alter vb0 dc = $&b0
  ac lin 800 10meg 8e9
  let g = db((v(outp) - v(outn))/(v(padp) - v(padn)))
  let gdc = g[0]
  let g4 = g[399]
  let g8 = g[799]
  let pk = g8 - gdc
  echo "ctle_dc_c{$code}_db = $&gdc"
  echo "ctle_g4_c{$code}_db = $&g4"
  echo "ctle_peak_c{$code}_db = $&pk"
  if $code = 7
    echo "ctle_peak_db = $&pk"
  end
  destroy
end
.endc
.end
