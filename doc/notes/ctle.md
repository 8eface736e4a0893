# Termination and CTLE

Files: `spice/term.sp`, `spice/ctle.sp`, their twins `spice/behav/term.sp` and `spice/behav/ctle.sp`,
the benches `benches/ctle_ac.sp` and `benches/ctle_cal.sp` with `benches/meas_ctle.py` (`measure`,
`measure_cal`), and the sweep `benches/ctle_rsweep.py`. Every figure is from the schematic unless marked.

## Design

**term** puts 50 ohm from each pad to a centre tap vcm, so the pads see 100 ohm differential against the
channel's 2 x 50 ohm. A 4k/10k divider holds vcm at 5/7 vdd (0.475 / 0.500 / 0.525 V at 0.665 / 0.70 /
0.735 V). The ratio of two like resistors holds over rscale, and the divider draws 50 uA (35 uW). Its
2.9 kohm Thevenin resistance is the highest the power allows us. 1 pF decouples vcm: against the two
terminations' 25 ohm, the pads' common-mode pole sits at 6.4 GHz. The channel is AC coupled (100 nF at
the driver), so the pads sit at vcm, and no DC current leaves vcm: the CTLE loads it with gates only.

**ctle** is a source-degenerated NMOS pair with resistor loads. Each side has its own tail, so the
degeneration Rs between the sources carries only signal current, and the switched capacitors Cs bypass
it above the zero. In the half circuit, with gm the pair's transconductance and CL the output load:

    H(s) = gm*RL / (1 + gm*Zs) * 1/(1 + s*RL*CL),     Zs = (Rs/2) || 1/(s*Cs)
    DC gain   A0 = gm*RL / (1 + gm*Rs/2)
    zero      fz = 1/(2*pi*(Rs/2)*Cs),   pole  fp = fz*(1 + gm*Rs/2),   peaking -> 1 + gm*Rs/2

The code c2 c1 c0 (binary, 7 = most peaking) switches Cs = 4, 2 and 1 units of 38 fF a side. Rs is fixed,
so the DC gain is the same at every code and only the zero moves: code 7 puts the zero at about 0.63 GHz,
code 1 at 4.4 GHz, and code 0 keeps only the open switches' junctions (0.4 to 1.3 dB at 8 GHz). The pair
(300 fins slvt a side) runs near weak inversion, 2.3 uA/fin at tt, with gm/Id about 20/V: gm = 14 mS,
gm*RL = 4.1 and gm*Rs/2 = 13.3 at tt (Rs = 1900 ohm), so the peaking ceiling 1 + gm*Rs/2 is 14.3 (23 dB).

Each pair of zero capacitors (sp to x, sn to x') shares one lvt switch between x and x', and 1 Mohm holds
each plate at vss. The switch's middle is the differential ground, so the half circuit is the same as with
a switch from each plate to vss, with a quarter of the fins: 18 per unit (74 ohm across for 4 units, 37 a
side) keep each branch's own pole at 28 GHz. The open codes hang less junction on the sources, and the
common mode sees no boost. An open branch reaches vss through 1 Mohm only below 4 MHz.

**Why this ceiling.** The logic trains at each code and the model keeps the widest trained eye
(doc/model.md, `sweep`). The code it chooses should sit two or more below the top at every corner (row `ctle_code`), so
that the top codes are left for a lossier channel. With the drop fixed at 2/7 vdd, A0 x (1 + gm*Rs/2) =
gm*RL = (gm/Id) x 2/7 vdd: DC gain and peaking ceiling trade one for one, and only the zero moves freely.
The former sizing (Rs 650 ohm, Cu 55 fF, ceiling 5.5) left the eye width still rising at code 7 at tt
and at ss_hot_rlo. ss_hot_rlo asks for the most: low R puts its zero about 20 % above tt's, and hot
lowers gm/Id and so the ceiling. We raised the ceiling and lowered the zero until ss_hot_rlo's widest eye
fell to code 5, and paid 6.7 dB of DC gain at tt (-9.0 against -2.3 dB). At tt and the fast and cold
corners the codes above 3 then over-equalise this channel: the first post-cursor falls to zero or below,
the logic holds h1 at 0 and the eye narrows. At ss_cold code 7 comes within 0.004 of the bound where the
blocks bench's compression part refuses it (Open points; doc/attempts/ctle_code-*).

The output common mode is held at vcm by a servo. Two 50 kohm resistors sense the outputs' common mode
(cms); an amplifier with an rvt input pair and an rvt PMOS mirror compares it with vcm and drives the
tails' gate (tg), which a 200 fF capacitor makes the loop's dominant pole. The amplifier's tail is the
bias block's 20 uA (iref, into a 4-fin rvt diode). The tails therefore carry whatever puts 2/7 vdd across
the 295 ohm loads: 0.68 mA a side at tt, 0.54 to 0.83 mA over the corners. Two things follow. The
output common mode no longer depends on the reference current or on the loads' spread. And because the
drop is fixed at 2/7 vdd, gm*RL = (gm/Id) x 2/7 vdd and gm*Rs/2 = (gm/Id) x 2/7 vdd x Rs/(2 RL) go with
the pair's gm/Id alone, not with rscale. The zero Rs/2 x Cs still moves with R and C, which is why the
peaking at 8 GHz is least at ss_hot_rlo.

We chose 5/7 vdd for the target because it sits in the middle of the summers' input window (0.45 to
0.55 V) over the whole supply range: at 0.665 V it is 25 mV above the floor, at 0.735 V 25 mV below the
ceiling. The term's vcm is that voltage already, and the amplifier draws no current from it.

Calibration: `cal` = vdd opens the series pass gates from the pads (inp/inn) to the gates (gp/gn),
ties both gates to vcm and shorts them together, so the slicers see no data during offset calibration
(design review R3). `cal` = 0 passes the pads through; the pass gates move the gain by less than 0.3 dB up
to 8 GHz. calb comes from a static inverter inside the block.

Cost: 25 transistors (three code switches where there were six), 20 before the servo, whose amplifier
adds five (the iref diode was there before), and six 1 Mohm plate resistors; 1.37 mA from vdd at tt
(0.96 mW of the 1.8 mW budget).

## Ports and levels

| port | direction | level (tt) |
|---|---|---|
| `inp`, `inn` | in | the pads, common mode vcm |
| `outp`, `outn` | out | to the four summers; common mode vcm within 3 mV |
| `c2 c1 c0` | in, static CMOS | zero code, 7 = most peaking |
| `cal` | in, static CMOS | 1: gates off the pads, tied to vcm |
| `vcm` | in | from term, 5/7 vdd; the servo's target and the calibration level |
| `iref` | in | 20 uA from the bias block into an rvt diode, about 0.4 V |
| `vdd`, `vss` | supply | |

term's ports: `padp padn` (the pads), `vcm` (to the CTLE), `vdd vss`.

## Results

All from the blocks bench at each locked corner, `python3 benches/unaroll.py blocks --corner C --dir
build/dev/final/blocks-C` on commit 30fc87c (about 2 CPU-min a corner). The AC bench
(`benches/ctle_ac.sp`) drives the pads from the bench driver (50 ohm a side, AC coupled) and takes the
gain against the pad voltage, at 10 MHz (written DC), 4 and 8 GHz. The CTLE's outputs drive the four
transistor summers, each behind 1 fF*cscale of wire a side, and the bias block feeds the CTLE and the
summers as built.
`signoff sim signoff/unaroll.toml blocks --corner tt,ss_hot,ss_hot_rlo,ss_cold,ff_cold -j 2 --out
build/so/blocks` on the same commit found every row of the bench met at every corner (its log,
build/so-blocks.log). Commit c7c9cee holds the same CTLE.

| figure | tt | ss_hot | ss_hot_rlo | ss_cold | ff_cold |
|---|---|---|---|---|---|
| ctle_peak_db | 15.87 | 15.01 | 12.68 | 16.22 | 17.23 |
| ctle_dc_c7_db | -9.002 | -9.101 | -8.522 | -8.718 | -8.934 |
| ctle_g4_c7_db | 4.001 | 4.569 | 2.002 | 5.589 | 5.051 |
| rx_peak_db | 14.98 | 14.06 | 11.99 | 15.54 | 15.95 |
| ctle_cm_v | 0.4999 | 0.4741 | 0.4769 | 0.4773 | 0.522 |
| ctle_vcm_v | 0.5 | 0.475 | 0.475 | 0.475 | 0.525 |
| ctle_servo_vds_v | 0.2141 | 0.2139 | 0.203 | 0.1737 | 0.2415 |
| bias_ictle_ua | 19.15 | 17.14 | 24.57 | 14.66 | 16.59 |
| ctle_ma | 1.374 | 1.095 | 1.616 | 1.074 | 1.219 |
| ctle_mw | 0.9618 | 0.7279 | 1.075 | 0.714 | 0.8958 |

The servo's figures are those of the former sizing to the last digit: the resize moved no DC current.

Peaking (8 GHz over DC, dB) at every code; the DC gain is the same at every code:

| corner | c0 | c1 | c2 | c3 | c4 | c5 | c6 | c7 |
|---|---|---|---|---|---|---|---|---|
| tt | 0.96 | 6.45 | 9.75 | 11.89 | 13.37 | 14.45 | 15.25 | 15.87 |
| ss_hot | 1.19 | 7.28 | 10.31 | 12.09 | 13.23 | 14.02 | 14.58 | 15.01 |
| ss_hot_rlo | 0.43 | 4.76 | 7.52 | 9.32 | 10.58 | 11.48 | 12.16 | 12.68 |
| ss_cold | 1.25 | 7.57 | 10.86 | 12.84 | 14.15 | 15.06 | 15.72 | 16.22 |
| ff_cold | 1.30 | 7.12 | 10.61 | 12.88 | 14.48 | 15.65 | 16.54 | 17.23 |

The model trained by the logic at each code, on the blocks bench's own fit file (`python3
benches/unaroll.py blocks --corner C --dir build/dev/blocks-C` on commit 4f03e88, which measures the
compression at the code that the model chooses without it): eye width in UI / inner eye in mV, and the
trained h1 code (`unaroll_model train build/dev/blocks-C/model/fits.txt --code N`). The logic trains at
every code of every corner.

| corner | chosen | c0 | c1 | c2 | c3 | c4 | c5 | c6 | c7 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3 | 0.4600 / 42 | 0.6573 / 78 | 0.7160 / 118 | 0.7558 / 161 | 0.7511 / 190 | 0.7306 / 205 | 0.6988 / 210 | 0.6557 / 211 |
| ss_hot | 3 | 0.4671 / 44 | 0.6810 / 95 | 0.7347 / 143 | 0.7424 / 180 | 0.7240 / 202 | 0.6671 / 206 | 0.6248 / 205 | 0.5730 / 192 |
| ss_hot_rlo | 6 | 0.4611 / 35 | 0.6199 / 60 | 0.7052 / 86 | 0.7293 / 110 | 0.7544 / 133 | 0.7557 / 152 | 0.7583 / 171 | 0.7541 / 179 |
| ss_cold | 3 | 0.4840 / 49 | 0.6784 / 105 | 0.7227 / 164 | 0.7397 / 216 | 0.6989 / 228 | 0.6361 / 225 | 0.5821 / 223 | 0.5300 / 216 |
| ff_cold | 3 | 0.4537 / 45 | 0.6649 / 99 | 0.7375 / 145 | 0.7504 / 196 | 0.7450 / 230 | 0.7087 / 240 | 0.6691 / 245 | 0.6296 / 249 |

| corner | h1 code at c0 .. c7 |
|---|---|
| tt | 13 10 6 2 0 0 0 0 |
| ss_hot | 14 9 6 3 1 1 1 1 |
| ss_hot_rlo | 13 10 8 6 5 4 3 2 |
| ss_cold | 16 10 4 1 0 0 0 0 |
| ff_cold | 15 10 4 2 0 0 0 0 |

At ss_hot_rlo, the corner that asks for the most peaking, the width peaks at code 6, 0.0026 UI above
code 5. At the other corners it peaks at code 3. Above it the first post-cursor falls to zero or below,
h1 trains to 0 (1 at ss_hot) and the width falls; those codes are the headroom for a lossier channel.

The whole lane on this CTLE (`python3 benches/unaroll.py lane --corner C --dir build/dev/final/lane-C` on
commit 30fc87c; ss_cold and ff_cold through `signoff sim signoff/unaroll.toml lane --corner
ss_cold,ff_cold -j 2 --out build/so/lane`), 508 bits checked at each corner, against the CI run of commit
d5010be (README, Results):

| figure | tt | ss_hot | ss_hot_rlo | ss_cold | ff_cold |
|---|---|---|---|---|---|
| CTLE code (the lane's own training) | 4 | 3 | 5 | 3 | 3 |
| eye_inner_mv | 197.9 (321.9) | 192.2 (288.1) | 166.4 (226.4) | 235.9 (343.9) | 196.3 (335.0) |
| model_err_pct | 0.98 (1.94) | 0.76 (1.69) | 1.97 (3.39) | 2.21 (6.22) | 5.88 (6.79) |
| bit_errors | 0 | 0 | 0 | 0 | 0 |
| eye_worst_mv | 206.5 | 196.9 | 164.9 | 232.7 | 211.0 |
| capture_slack_ps | 58.87 | 36.69 | 36.45 | 45.02 | 71.98 |
| latency_ui | 9.376 | 9.578 | 9.567 | 9.512 | 9.282 |
| energy_pj | 0.2020 | 0.1603 | 0.2134 | 0.1477 | 0.1984 |

The eye lost a quarter to two fifths of its height with the DC gain and stays above 160 mV; the model reads
closer to the transistors than before at every corner.

Calibration isolation, design review R3 (`benches/ctle_cal.sp` through `meas_ctle.measure_cal`: the
driver of `benches/driver.sp` straight on the pads, no channel, 64 bits of PRBS31 from
`prbs.SEED_PRBS31_CAL` at 0.8 Vppd with 20 ps edges, cal on, code 7, four summers and the bias block as
load and source; residual = output differential minus its idle value, over the 4 ns of data).
`python3 benches/unaroll.py cal --corner C --dir build/dev/final4/cal-C` on commit c7c9cee (the CTLE of
30fc87c, the bench with Gear integration), 25 to 30 s a corner:

| figure | tt | ss_hot | ss_hot_rlo | ss_cold | ff_cold |
|---|---|---|---|---|---|
| cal_residual_mv | 0.0377 | 1.705 | 0.399 | 0.0429 | 0.0165 |
| cal_residual_mean_mv | -7.42e-05 | -0.00609 | -0.000101 | -0.000149 | -3.99e-05 |
| cal_pad_vppd_mv | 800.0 | 872.7 | 711.1 | 872.7 | 872.7 |
| cal_open_mv | 385.1 | 365.2 | 363.0 | 372.9 | 403.7 |

The residual grows when hot because the open pmos_slvt pass gate leaks when the pad rises above its gate
(vdd). It stays common mode in the main (the gates are shorted in cal), and what is left is data-dependent
with a zero mean, which a majority-of-16 trim step averages out. The deck needs `cal_src.spice`, which
`measure_cal` writes: it does not run alone through `unaroll.py deck`.

Design review R5 sweep with the former sizing (Rs 650 ohm, Cu 55 fF; not rerun since): `python3
benches/ctle_rsweep.py --jobs 1 --dir build/dev/front/rsweep`, AC only, code 7, each process at its
corners' supply and capacitor spread, commit 14cb794:

| process | temp C | rscale | peak dB | DC dB | 4 GHz dB |
|---|---|---|---|---|---|
| tt | 0 | 0.8 | 9.49 | -2.30 | 4.68 |
| tt | 0 | 1.2 | 11.13 | -2.10 | 7.22 |
| tt | 25 | 0.8 | 9.27 | -2.42 | 4.46 |
| tt | 25 | 1.2 | 10.84 | -2.22 | 6.95 |
| tt | 105 | 0.8 | 8.59 | -2.85 | 3.72 |
| tt | 105 | 1.2 | 9.98 | -2.66 | 6.02 |
| ss | 0 | 0.8 | 8.80 | -2.24 | 4.66 |
| ss | 0 | 1.2 | 10.47 | -2.15 | 7.13 |
| ss | 25 | 0.8 | 8.55 | -2.36 | 4.42 |
| ss | 25 | 1.2 | 10.17 | -2.28 | 6.83 |
| ss | 105 | 0.8 | 7.85 | -2.80 | 3.63 |
| ss | 105 | 1.2 | 9.30 | -2.71 | 5.85 |
| ff | 0 | 0.8 | 9.73 | -2.20 | 4.47 |
| ff | 0 | 1.2 | 11.44 | -1.97 | 7.06 |
| ff | 25 | 0.8 | 9.53 | -2.33 | 4.27 |
| ff | 25 | 1.2 | 11.17 | -2.10 | 6.82 |
| ff | 105 | 0.8 | 8.90 | -2.77 | 3.58 |
| ff | 105 | 1.2 | 10.33 | -2.57 | 5.92 |

The corners bracket the peaking exactly (7.85 to 11.44 dB, sweep and corners alike). The DC gain and the
4 GHz gain are not quite bracketed: the sweep's least DC gain is tt, 105 C, R x0.8 at -2.85 dB against
ss_hot_rlo's -2.80 dB, and its least 4 GHz gain is ff, 105 C, R x0.8 at 3.58 dB against 3.63 dB (0.05 dB
each; hot tt and hot ff are not locked corners). With the servo, rscale moves the peaking through the
zero alone; temperature moves it through the pair's gm/Id.

Behavioural twin (`spice/behav/ctle.sp`, same ports), which still holds the former sizing's values, at tt
in the same AC bench with the transistor
summers (`UNAROLL_BEHAV=ctle python3 benches/unaroll.py deck benches/ctle_ac.sp --corner tt --dir
build/dev/front/twin/ctle_tt2`): DC gain -2.26 against -2.31 dB; peaking c0..c7 -0.14 2.85 5.35 7.10 8.33
9.20 9.85 10.34 against 0.13 3.30 5.63 7.23 8.36 9.16 9.76 10.21 dB. The twin's tails carry (vdd - vcm)/RL,
which stands for the servo; its device values are fitted at tt and do not follow the corner.

## Junction geometry

The per-fin junction geometry (doc/interfaces.md) moved the CTLE's figures a little. Before, after and
now, from the blocks bench's parts ctle, ctle_cal and the rx AC, run on clean copies of commit 11dcf84 (no
junction geometry) and 73bf239 (with it) in build/dev/front/base_nojct/C and base_jct/C, and the
sign-off sim runs of commit 14cb794 (build/dev/front/so/C, the former sizing) for now:

| figure (before / after / now) | tt | ss_hot | ss_hot_rlo | ss_cold | ff_cold |
|---|---|---|---|---|---|
| ctle_peak_db | 10.3 / 10.1 / 10.2 | 9.76 / 9.37 / 9.3 | 7.89 / 7.69 / 7.85 | 10.9 / 10.6 / 10.5 | 11.7 / 11.5 / 11.4 |
| ctle_dc_c7_db | -2.52 / -2.52 / -2.31 | -2.59 / -2.59 / -2.71 | -3.55 / -3.55 / -2.8 | -2.02 / -2.02 / -2.15 | -1.96 / -1.96 / -1.97 |
| ctle_peak_c0_db | -0.185 / 0.197 / 0.129 | -0.286 / 0.147 / 0.104 | -0.168 / 0.0473 / -0.0553 | -0.273 / 0.208 / 0.175 | -0.229 / 0.293 / 0.228 |
| cal_residual_mv | 0.0462 / 0.0441 / 0.0457 | 2.03 / 1.93 / 1.9 | 0.428 / 0.412 / 0.45 | 0.0543 / 0.0514 / 0.0503 | 0.0224 / 0.0211 / 0.021 |
| ctle_cm_v | 0.531 / 0.531 / 0.5 | 0.465 / 0.465 / 0.474 | 0.532 / 0.532 / 0.477 | 0.469 / 0.469 / 0.477 | 0.529 / 0.529 / 0.522 |

The CTLE lost 0.2 to 0.4 dB of peaking at code 7. Most of it is the 350 fins of code switches a side: off,
their junctions (8, 4 and 2 fF) hang on the zero capacitors, so code 0 is no longer flat (+0.13 dB at 8 GHz
at tt) and every code's zero moves a little. The servo took it back by another route: the tails now
carry 0.68 mA at tt (0.57 mA before), which raises gm and the ceiling.

## Other checks

Dev runs with the earlier netlist (fixed bias from a 4-fin diode, no junction geometry, round-1
summers), in build/dev/ctle, not repeated since:
- Linearity: PRBS7 through `spice/channel.sp` into term + CTLE at code 7: at full amplitude the inner eye
  was 4 % under the linear one (tt), 3.6 % (ss_hot), 5 % (ss_hot_rlo). The outputs' peaks compress where
  the low output nears the pair's sources. With the servo the common mode sits at 5/7 vdd at every
  corner; at ss_hot_rlo that is 57 mV lower than before, so that corner may compress sooner (not rerun).
- Offset: one sigma of the pair's threshold (0.69 mV) gave 0.52 mV at the outputs; one sigma on one tail
  2.0 mV. The servo holds the tails' sum, so a tail's mismatch now only splits the current between the
  sides.
- Pad loading: 13.6 / 18.5 / 20.8 fF a side at 2 / 5 / 8 GHz, beside the channel's 150 fF.

### Mismatch of the servo and its reference

We estimated what threshold mismatch does to the output common mode before the mismatch bench exists.
A dev deck (build/dev/l11/sens4.sp, written by build/dev/l11/make_deck.py, not committed; commit 30fc87c's
CTLE and bias block with the AC bench's loads, `python3 benches/unaroll.py deck build/dev/l11/sens4.sp
--corner C --dir build/dev/l11/final-C`) moves one device's `delvtrand` by 5 mV at a time and reads the
operating point. Each sensitivity times that device's sigma, 12 mV/sqrt(nfin) (for the bias block's
8-fin output against its 4-fin core diode, 7.3 mV), summed as independent:

| device (fins) | common mode, mV per mV | 1 sigma, mV (ss_hot / ss_cold / ff_cold) | servo tail drain ot, 1 sigma, mV (ss_cold) |
|---|---|---|---|
| No1, No2: servo pair (32) | -0.98, +0.98 | 2.07 / 2.09 / 2.09 each | 0.02, 2.02 |
| NPo1, NPo2: servo mirror (32) | +0.82 to 0.86, -0.87 to -0.91 | 1.75 to 1.93 each | 0.92, 0.87 |
| Ndio, Not: reference and servo tail (4) | -0.02, +0.02 | 0.10 to 0.16 each | 2.32, 2.37 |
| NPc: the bias block's CTLE output (8, slvt) | +0.02 | 0.13 to 0.21 | 3.03 |
| Ntlp, Ntln: tails (120) | -0.02 each | 0.03 each | 0.01 each |
| Npi, Nni: pair (300) | 0.00 | 0.00 | 0.00 |
| **3 sigma, all** | | **11.7 / 11.8 / 12.0** | **15.3** |

The common mode's worst 3-sigma places are 0.462 V at ss_hot (0.474 V less 11.7 mV) and 0.534 V at ff_cold,
inside the summers' window (0.45 to 0.55 V) by 12 and 16 mV; ot's is 0.158 V at ss_cold against the
0.15 V of row ctle_servo_headroom. The servo's amplifier sets the common mode's spread; the tails'
mismatch only splits the current between the sides (1.9 to 3.2 mV of differential output per mV, which the
slicers' trim takes). The reference feeds the servo's own tail at 1:1 and at the same density already, so
the first lane's 30:1 mirror into the tails, where the reference's 9 to 12 % reached the common mode, is
gone with the servo. A larger reference at the same 20 uA goes deeper into weak inversion, where its
current spreads about as much: 16 fins for Ndio and Not gave 14.9 against 15.3 mV of 3-sigma spread on ot
at ss_cold (build/dev/l11/final16-ss_cold). We left it at 4 fins. If the mismatch bench's worst seed
comes closer to the window's floor, the lever is the servo's pair and mirror (64 fins each: 3 sigma about
8.3 mV by the same sums).

## Failures, causes, fixes

1. **Device figures of the first sizing table did not match this kit** (nmos_rvt, 1 fin, Vds 0.35 V: 30 /
   110 uA at Vgs 0.4 / 0.7 V against 4.4 / 31 uA measured). Fix: every size here comes from DC sweeps of
   this kit.
2. **`ctle_ac` failed once at ff_cold: no operating point**, and passed at that corner a few minutes
   later and on every run since. Cause: not found for certain; `cells.spice` concatenates every leaf file,
   and other leaf files were being edited then. Fix: none in the CTLE; the runner caught it.
3. **Twin showed no peaking**: ngspice's S switch stayed open in the AC analysis after `alter`. Fix:
   B-source conductances for the twin's code switches.
4. **Twin DC gain 0.55 dB low**: the tails' gds across Rs/2 was left out. Fix: in the twin's tails.
5. **The AC bench took 25 to 52 s a corner**: each `ac` re-solves the four summers' operating point.
   Fix: one short `ac` per code, read by index (now 800 points, 10 MHz apart, so that 4 and 8 GHz fall
   on the grid).
6. **The calibration bench took 121 s.** Fix: 64 bits with cal on and 1 ns of the same bits with cal off.
7. **An interim PRBS writer gave "non-increasing PWL time points".** Fix: `benches/prbs.py`.
8. **A real reference current would have pushed the output common mode out of the summers' window.**
   With the tails mirrored from iref, the drop was iref x 28.6 x 295 ohm x rscale: the common mode was
   0.465 to 0.532 V with an ideal 20 uA, and the bias block spreads from 15 to 27 uA over the corners.
   Fix: the common-mode servo on the tails' gate.
9. **The servo left the common mode 8 mV under vcm at ss_hot** with an slvt PMOS mirror. Cause: the
   mirror's diode (na) sat 0.14 V above the output (tg), so the two sides of the amplifier saw different
   drain voltages. Fix: an rvt mirror puts na near tg: within 3 mV of vcm at every corner (dev runs
   build/dev/front/cvar).
10. **The AC bench's DC point failed with the real driver.** The 100 nF coupling capacitors block DC, so
    the pad voltage is 0 at 0 Hz and the ratio is not a number. Fix: the low point is 10 MHz (the
    coupling's corner is 16 kHz).
11. **The trained code sat at the top** (row ctle_code): code 7 at tt and ss_hot_rlo with the ceiling of
    5.5, and still at ss_hot_rlo with 10.9 (Rs 1430 ohm, Cu 43 fF; doc/attempts/ctle_code-1.md). Cause:
    the eye width still rose through code 7 there. Fix: ceiling 14.3 and the zero at 0.63 GHz at code 7
    (Rs 1900 ohm, Cu 38 fF).
12. **Code 7 at ss_cold was no longer a compression** with a ceiling of 16 (Rs 2150 ohm, Cu 38 fF): the
    blocks bench runs the chain at code 7 to fit the model's compression and refuses a row above 1.3
    times its linear sample; 3 of 720 rows reached 1.335 (doc/attempts/ctle_code-2.md). Cause: ss_cold
    over-equalises at its top codes. The linear pulse's large precursor pulls the last bits of PRBS7's long
    runs down to about 100 mV, while the transistors clip the transition that follows, so its precursor
    comes out smaller and the sample larger. Floating switches, and a zero 12 % higher with or without a
    higher ceiling, left 1.311 to 1.340 (doc/attempts/ctle_code-3.md). Fix: the ceiling of 14.3, where
    the worst row at ss_cold is 1.296.
13. **The calibration bench stalled at ss_hot_rlo after the resize**: over 800 CPU-s against 30 at tt.
    With cal on the pads carry only capacitance behind the driver's 100 nF coupling, and the trapezoidal
    rule rang there at 3 nV from step to step, in steps of 0.15 fs (dev decks in build/dev/calprobe).
    Which of the cal-on and cal-off runs stalled changed with the switches' topology, and grounded
    switches stalled as well; the former sizing escaped it. Fix: Gear integration in the bench
    (`benches/ctle_cal.sp`); the figures where both ran agree to four digits.

## Open points

- The design sits between two bounds with little room on either side. At ss_hot_rlo the widest eye is at
  code 6, 0.0026 UI above code 5 (code 5 while the compression was measured at code 7); at ss_cold the blocks bench's compression part at code 7 finds 1.296
  times the linear sample where it refuses 1.3. A lower ceiling moves ss_hot_rlo to code 6 or 7; a higher
  one stops the blocks bench at ss_cold. Run at the code the logic chooses (a first `sweep` on the linear
  fit file), the compression part passed at ss_cold with the ceiling of 16 (code 3 there, fit error
  14.8 %; a dev copy of the blocks bench, run folder build/dev/a3k-blocks-ss_cold), which would free
  the ceiling from code 7 at ss_cold.
- The compression fits worse than with the former sizing at ss_cold (13.9 % at the chosen code on commit
  4f03e88 against 7.8 %): the model's memoryless compression carries more of the eye.
- DC gain is -8.5 to -9.1 dB over the corners (-2.0 to -2.8 before): the chosen code's inner eye is 161
  to 216 mV in the model on commit 4f03e88 (207 to 351 with the former sizing, doc/model.md), far above
  the 30 mV row.
- The linearity, offset and pad-loading checks above are from the earlier netlist; the behavioural twin
  still holds the former sizing.
- The twin term draws no current from vdd (the divider's 50 uA is missing from a twin lane's energy).
