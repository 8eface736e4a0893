summer_ac: the summer's DC gain, AC gain and output pole, common mode, supply and input capacitance
* Two summers, each on its own supply: xs0 loaded as summer 0 (its two StrongARMs, the error StrongARM,
* the slice's 0.15 fF and rx's 1 fF of wire per side: the worst load) and xs1 as summers 1 to 3 (two
* StrongARMs, 0.15 fF). Inputs: a differential source behind the CTLE's output resistance (295 ohm*rscale
* a side) about 5/7 vdd, the common mode the CTLE holds; iref from the bias block. Taps at code 0,
* decisions steady. The figures are summer 0's unless named _s1; gains are taken at the summers' pins.
* Figures: summer_gain (DC transfer slope over +-10 mV, V/V), summer_gain_ac (at 100 MHz),
* summer_pole_ghz (-3 dB), summer_g8_db (gain at 8 GHz over DC), summer_pole_s1_ghz, summer_lin250
* (large-signal gain over +-250 mV divided by summer_gain), summer_cm_v, summer_ma (vdd and iref),
* summer_mw, summer_cin_ff (per input, at 4 GHz); summer_gain_icm45/55 and summer_cm_icm45/55_v at an
* input common mode of 0.45 and 0.55 V.
.include header.spice
.include cells.spice
* the operating point: gmin stepping from the start (noopiter) and 1 Gohm from every node to ground
* (under 1 nA a node): a plain first Newton step from all-zero voltages meets nodes with no conductance
* yet (the devices' internal nodes) and ngspice warns of a singular matrix. reltol 1e-4: the DC gain is
* read from +-10 mV, and at the default 1e-3 an operating point may stop 0.3 mV off at the outputs.
* benches/meas_summer.py runs the lines up to the first loop alone first, then this deck with that
* solution as .nodeset starting guesses, without noopiter and at reltol 1e-5: from them Newton converges
* at each later operating point, where gmin stepping took most of the run (7.8 of 8.3 s at ff_cold).
.options rshunt=1e9 noopiter reltol=1e-4

* the StrongARMs (spice/strongarm.sp) on their own supply, clock held high with the threshold 20 mV off
* zero, so each sits decided: its input pair in triode, its largest input capacitance (about 1 fF a side;
* in reset, clock low, the summer's pole is 20 to 25 % higher). Thresholds at the summer's 5/7 vdd.
Vthc thc 0 dc {vdd*5/7}
Vthd thd thc dc 0.02

Vdd0 vdd0 0 dc {vdd}
Vdd1 vdd1 0 dc {vdd}
Vddl vddl 0 dc {vdd}
Vddb vddb 0 dc {vdd}
Vhi hi 0 dc {vdd}

* bias: the block as built; its spare outputs run to ground
xbias bx0 bi0 bi1 bx1 bx2 vddb 0 bias
Vmi0 bi0 iref0 0
Vmi1 bi1 iref1 0
Vbx0 bx0 0 0
Vbx1 bx1 0 0
Vbx2 bx2 0 0

* inputs: dc offset vid (altered below as +-vid/2 on the two sides), 1 V differential AC
Vcm cm 0 dc {vdd*5/7}
Vdp sp cm dc 0 ac 0.5
Vdn sn cm dc 0 ac 0.5 180
Rsp sp inp {295*rscale}
Rsn sn inn {295*rscale}

*  summer inp inn outp outn d2 d2b d3 d3b h2s h2_4..h2_0 h3s h3_4..h3_0 iref vdd vss
xs0 inp inn o0p o0n hi 0 hi 0 0 0 0 0 0 0 0 0 0 0 0 0 iref0 vdd0 0 summer
xs1 inp inn o1p o1n hi 0 hi 0 0 0 0 0 0 0 0 0 0 0 0 0 iref1 vdd1 0 summer

* summer 0: P, N and error StrongARMs; slice wire 0.15 fF and rx wire 1 fF per side
xsa0 o0p o0n hi a0p a0n thd thc vddl 0 strongarm wire=1
xsb0 o0p o0n hi b0p b0n thd thc vddl 0 strongarm wire=1
xse0 o0p o0n hi e0p e0n thd thc vddl 0 strongarm wire=1
Cw0p o0p 0 {1.15f*cscale}
Cw0n o0n 0 {1.15f*cscale}
* summers 1 to 3: P and N StrongARMs; slice wire 0.15 fF per side
xsa1 o1p o1n hi a1p a1n thd thc vddl 0 strongarm wire=1
xsb1 o1p o1n hi b1p b1n thd thc vddl 0 strongarm wire=1
Cw1p o1p 0 {0.15f*cscale}
Cw1n o1n 0 {0.15f*cscale}
Cwi0 iref0 0 {1f*cscale}
Cwi1 iref1 0 {1f*cscale}

.control
set num_threads=1
op
let vcm0 = v(cm)
set vcm0s = "$&vcm0"
let cm = (v(o0p) + v(o0n))/2
let ima = (-i(vdd0) + i(vmi0))*1e3
let imw = ima*v(vdd0)
echo "summer_cm_v = $&cm"
echo "summer_ma = $&ima"
echo "summer_mw = $&imw"
* DC gain: slope over +-10 mV; linearity: over +-250 mV. Operating points, not a .dc sweep: a sweep
* starts with a plain Newton step whatever noopiter says, and meets the singular matrix noted above.
foreach vx -0.25 -0.01 0.01 0.25
  let hp = $vx/2
  let hn = 0 - hp
  alter vdp dc = $&hp
  alter vdn dc = $&hn
  op
  let vo = v(o0p) - v(o0n)
  set vo_{$vx} = "$&vo"
  destroy
end
let g0 = ($vo_0.01 - $vo_-0.01)/0.02
let gl = ($vo_0.25 - $vo_-0.25)/0.5
let lin = gl/g0
echo "summer_gain = $&g0"
echo "summer_lin250 = $&lin"
* the input common mode may sit anywhere from 0.45 to 0.55 V: gain and output common mode there
foreach vc 0.45 0.55
  alter vcm dc = $vc
  alter vdp dc = -0.005
  alter vdn dc = 0.005
  op
  let vm = v(o0p) - v(o0n)
  set vms = "$&vm"
  alter vdp dc = 0.005
  alter vdn dc = -0.005
  op
  let vp = v(o0p) - v(o0n)
  let gc = (vp - $vms)/0.02
  let cmc = (v(o0p) + v(o0n))/2
  set gcs = "$&gc"
  set cmcs = "$&cmc"
  destroy
  if $vc = 0.45
    echo "summer_gain_icm45 = $gcs"
    echo "summer_cm_icm45_v = $cmcs"
  else
    echo "summer_gain_icm55 = $gcs"
    echo "summer_cm_icm55_v = $cmcs"
  end
end
alter vcm dc = $vcm0s
alter vdp dc = 0
alter vdn dc = 0
* AC: gain at the summers' pins, -3 dB pole, 8 GHz over DC, input capacitance
ac dec 50 1e8 300e9
let g = db((v(o0p) - v(o0n))/(v(inp) - v(inn)))
let g1 = db((v(o1p) - v(o1n))/(v(inp) - v(inn)))
meas ac gdc find g at=1e8
meas ac g8 find g at=8e9
let g3 = gdc - 3
meas ac fp when g=g3 fall=1
meas ac gdc1 find g1 at=1e8
let g31 = gdc1 - 3
meas ac fp1 when g1=g31 fall=1
let gac = 10^(gdc/20)
let g8r = g8 - gdc
let fpg = fp/1e9
let fpg1 = fp1/1e9
* the current into inp (two summers share it) over inp's voltage: one summer's admittance is half
let yin = -i(vdp)/v(inp)/2
let cin = imag(yin)/(2*pi*frequency)*1e15
meas ac cinf find cin at=4e9
echo "summer_gain_ac = $&gac"
echo "summer_pole_ghz = $&fpg"
echo "summer_g8_db = $&g8r"
echo "summer_pole_s1_ghz = $&fpg1"
echo "summer_cin_ff = $&cinf"
.endc
.end
