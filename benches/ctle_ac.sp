ctle_ac: CTLE gain against frequency at every code, loaded by its four summers and their wires
* Pads driven by an ideal differential source about vcm (term in place, so vcm is the divider's);
* the CTLE outputs drive four summers, each through 1 fF*cscale of wire per side (the nets that cross
* to the four slices). Each summer's output carries 2 fF*cscale, standing in for its StrongARMs.
* Only the frequencies the figures need are simulated (0 Hz for DC, 4 and 8 GHz). Most of the run's
* cost (about 25 s a corner) is the operating point of the four summers, solved again at each code.
* The 2 fF on each summer output only sets the summer's Miller multiplication of its 0.3 fF Cgd.
* Figures: ctle_peak_cK_db (gain at 8 GHz over DC, code K), ctle_dc_cK_db, ctle_g4_cK_db (4 GHz),
* ctle_peak_db (code 7), ctle_cm_v (output common mode), ctle_vcm_v, ctle_ma (from the CTLE's vdd, iref
* included), ctle_mw.
.include header.spice
.include cells.spice

* supplies: the CTLE alone on vddc, so its current is read there; term and summers on their own
Vddc vddc 0 dc {vdd}
Vddt vddt 0 dc {vdd}
Vdds vdds 0 dc {vdd}
Iref vddc iref 20u

* pads: 1 V differential AC about vcm, DC at vcm
xterm padp padn vcm vddt 0 term
Vip padp vcm dc 0 ac 0.5
Vin padn vcm dc 0 ac 0.5 180

* code and calibration (static levels); vb2..vb0 are the code bits, altered in the loop below
Vcal cal 0 dc 0
Vb2 nb2 0 dc 1
Vb1 nb1 0 dc 1
Vb0 nb0 0 dc 1
Bc2 c2 0 v = v(nb2)*{vdd}
Bc1 c1 0 v = v(nb1)*{vdd}
Bc0 c0 0 v = v(nb0)*{vdd}

xctle padp padn outp outn c2 c1 c0 cal vcm iref vddc 0 ctle

* four summers, one per slice, each behind its own wire; taps held at code 0 with steady decisions
.subckt sumload a b vdd vss
Cwa a vss {1f*cscale}
Cwb b vss {1f*cscale}
Iis vdd is 20u
*  summer inp inn outp outn d2  d2b d3  d3b h2s h2_4..h2_0          h3s h3_4..h3_0          iref vdd vss
xs       a   b   op   on   vdd vss vdd vss vss vss vss vss vss vss vss vss vss vss vss vss is   vdd vss summer
Cop op vss {2f*cscale}
Con on vss {2f*cscale}
.ends sumload
xl0 outp outn vdds 0 sumload
xl1 outp outn vdds 0 sumload
xl2 outp outn vdds 0 sumload
xl3 outp outn vdds 0 sumload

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
foreach code 0 1 2 3 4 5 6 7
  let b2 = floor($code/4)
  let b1 = floor(($code - 4*b2)/2)
  let b0 = $code - 4*b2 - 2*b1
  alter vb2 dc = $&b2
  alter vb1 dc = $&b1
  alter vb0 dc = $&b0
  ac lin 3 0 8e9
  let g = vdb(outp, outn)
  let gdc = g[0]
  let g4 = g[1]
  let g8 = g[2]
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
