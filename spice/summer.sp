* summer: the DFE current summer of one Unaroll slice.
*
*   outp - outn = A*(inp - inn) - t2*D2 - t3*D3
*   D = +1 when d = vdd (db = 0);  t = (+1 for sign 0, -1 for sign 1) * code * LSB
*
* A resistor-loaded NMOS pair, source-degenerated so that its gain holds over the corners, and two tap
* pairs switched by the decisions d[n-2] (d2/d2b) and d[n-3] (d3/d3b), full-swing CMOS levels. Each tap's
* tail is a sign-magnitude current DAC: five binary bits (MSB first) steer unit cells either into the tap
* or into a dump pair that splits them equally between the outputs, so the load current and the output
* common mode do not move with the code. The sign bit picks one of two tap pairs wired in opposite senses
* (static switches in the tail): no logic sits between d2 and the output.
*
* Bias: every tail mirrors one gate, vb, at u = 1.19 uA/fin (tt). An OTA holds a replica of one output
* branch (about 1/5.7 of it) at vref = 5/7 vdd (0.50 V at 0.70 V), so the output common mode sits at vref
* whatever the resistors, process and temperature do. The currents therefore go as 1/R, which also holds
* the tap LSB (u times R) in millivolts. A PMOS bleed carries a third of each branch's current past its
* resistor: more tail current, so more linear range, for the same 0.2 V drop. The OTA's tail mirrors
* iref (20 uA pushed in from vdd by the bench or the slice, sunk here by a diode).
*
* At tt (0.70 V, 25 C, R x1): per output branch 126 uA main pair + 36 uA of taps (31 units of each tap,
* half each through the dump at code 0) = 162 uA, of which the bleed brings 51 uA and the 1.8 kohm load
* 111 uA (0.20 V). A = 1.05, LSB = 1.50 mV, 0.42 mA from vdd with iref (0.29 mW); output pole 29 GHz
* with summer 0's load (benches/summer_ac.sp; every figure per corner in docs/notes/summer.md).
* Every resistor {R*rscale}, every capacitor {C*cscale}, {0.15f*cscale} on every net inside; the input,
* output and decision wires are in slice.sp and rx.sp.
.subckt summer inp inn outp outn d2 d2b d3 d3b h2s h2_4 h2_3 h2_2 h2_1 h2_0
+ h3s h3_4 h3_3 h3_2 h3_1 h3_0 iref vdd vss

* ---- loads and bleed ----
Rlp vdd outp {1.8k*rscale}                        $ 1.3 kohm with the devices' output resistance; pole
Rln vdd outn {1.8k*rscale}                        $   >= 25 GHz at the slow corners with summer 0's load
NPbp outp pg vdd vdd pmos_slvt l=21n nfin=6       $ bleed, 51 uA: 6 x the pg diode's 10 uA, less for its
NPbn outn pg vdd vdd pmos_slvt l=21n nfin=6       $   0.2 V of Vsd; slvt keeps it saturated there

* ---- main pair ----
Nm1 outn inp sp vss nmos_lvt l=21n nfin=24        $ 126 uA at 5.3 uA/fin, gm/Id 13: gm 1.7 mS; lvt (not
Nm2 outp inn sn vss nmos_lvt l=21n nfin=24        $   slvt) puts sp/sn 65 mV lower, so a device whose drain
*                                                     swings down at +-250 mV stays out of triode longer
Rs sp sn {1.4k*rscale}                            $ gm*Rs/2 = 1.2: halves the gain's spread with gm; only
*                                                     signal current flows in it (split tails)
Ntp sp vb vss vss nmos_lvt l=21n nfin=106         $ 126 uA at u; weak inversion saturates from 0.1 V, and
Ntn sn vb vss vss nmos_lvt l=21n nfin=106         $   sp/sn sit 0.14 V up at the least (ss_hot_rlo)

* ---- tap 2: d[n-2] ----
Na2p outp d2 t2a vss nmos_slvt l=21n nfin=4       $ pair a (sign 0): d2 = vdd pulls outp down. 4 fins at up
Na2n outn d2b t2a vss nmos_slvt l=21n nfin=4      $   to 12 uA/fin keep t2a 0.28 V up at ss_hot_rlo and
Nb2p outn d2 t2b vss nmos_slvt l=21n nfin=4       $   load d2 with 0.2 fF; pair b (sign 1) is wired the
Nb2n outp d2b t2b vss nmos_slvt l=21n nfin=4      $   other way round
Nsa2 t2a h2sb t2 vss nmos_lvt l=21n nfin=4        $ sign switches, static: 0.1 V at full code. Larger ones
Nsb2 t2b h2s t2 vss nmos_lvt l=21n nfin=4         $   hang more on t2, which the outputs see through a tap
*                                                     pair left in triode at low codes (see the notes)
Nc2_4 c2_4 vb s2_4a vss nmos_lvt l=21n nfin=64    $ unit cells: 4 fins wide and 4 devices long for one
Nc2_4b s2_4a vb s2_4b vss nmos_lvt l=21n nfin=64  $   unit (about one fin's current at vb, 1.16 uA: LSB
Nc2_4c s2_4b vb s2_4c vss nmos_lvt l=21n nfin=64  $   1.50 mV). A one-fin cell in weak inversion mismatches
Nc2_4d s2_4c vb vss vss nmos_lvt l=21n nfin=64    $   by 30 % a unit: 6 of 16 mismatch seeds were not
Nc2_3 c2_3 vb s2_3a vss nmos_lvt l=21n nfin=32    $   monotonic at 15 -> 16; 16 fins of area a unit bring
Nc2_3b s2_3a vb s2_3b vss nmos_lvt l=21n nfin=32  $   it to 7.5 % (16 of 16 monotonic), and the stack's
Nc2_3c s2_3b vb s2_3c vss nmos_lvt l=21n nfin=32  $   output resistance halves the steps' spread with code.
Nc2_3d s2_3c vb vss vss nmos_lvt l=21n nfin=32    $   Binary, 2^k units a bit
Nc2_2 c2_2 vb s2_2a vss nmos_lvt l=21n nfin=16
Nc2_2b s2_2a vb s2_2b vss nmos_lvt l=21n nfin=16
Nc2_2c s2_2b vb s2_2c vss nmos_lvt l=21n nfin=16
Nc2_2d s2_2c vb vss vss nmos_lvt l=21n nfin=16
Nc2_1 c2_1 vb s2_1a vss nmos_lvt l=21n nfin=8
Nc2_1b s2_1a vb s2_1b vss nmos_lvt l=21n nfin=8
Nc2_1c s2_1b vb s2_1c vss nmos_lvt l=21n nfin=8
Nc2_1d s2_1c vb vss vss nmos_lvt l=21n nfin=8
Nc2_0 c2_0 vb s2_0a vss nmos_lvt l=21n nfin=4
Nc2_0b s2_0a vb s2_0b vss nmos_lvt l=21n nfin=4
Nc2_0c s2_0b vb s2_0c vss nmos_lvt l=21n nfin=4
Nc2_0d s2_0c vb vss vss nmos_lvt l=21n nfin=4
Nw2_4 t2 h2_4 c2_4 vss nmos_lvt l=21n nfin=16     $ bit = 1: the cell into the tap. Switches scale with
Nw2_3 t2 h2_3 c2_3 vss nmos_lvt l=21n nfin=8      $   their bits: one drop, one drain voltage for all
Nw2_2 t2 h2_2 c2_2 vss nmos_lvt l=21n nfin=4
Nw2_1 t2 h2_1 c2_1 vss nmos_lvt l=21n nfin=2
Nw2_0 t2 h2_0 c2_0 vss nmos_lvt l=21n nfin=1
Nx2_4 dump h2_4b c2_4 vss nmos_lvt l=21n nfin=16  $ bit = 0: the cell into the dump, same sizes
Nx2_3 dump h2_3b c2_3 vss nmos_lvt l=21n nfin=8
Nx2_2 dump h2_2b c2_2 vss nmos_lvt l=21n nfin=4
Nx2_1 dump h2_1b c2_1 vss nmos_lvt l=21n nfin=2
Nx2_0 dump h2_0b c2_0 vss nmos_lvt l=21n nfin=1

* ---- tap 3: d[n-3], the same circuit ----
Na3p outp d3 t3a vss nmos_slvt l=21n nfin=4       $ as tap 2
Na3n outn d3b t3a vss nmos_slvt l=21n nfin=4
Nb3p outn d3 t3b vss nmos_slvt l=21n nfin=4
Nb3n outp d3b t3b vss nmos_slvt l=21n nfin=4
Nsa3 t3a h3sb t3 vss nmos_lvt l=21n nfin=4
Nsb3 t3b h3s t3 vss nmos_lvt l=21n nfin=4
Nc3_4 c3_4 vb s3_4a vss nmos_lvt l=21n nfin=64    $ as tap 2
Nc3_4b s3_4a vb s3_4b vss nmos_lvt l=21n nfin=64
Nc3_4c s3_4b vb s3_4c vss nmos_lvt l=21n nfin=64
Nc3_4d s3_4c vb vss vss nmos_lvt l=21n nfin=64
Nc3_3 c3_3 vb s3_3a vss nmos_lvt l=21n nfin=32
Nc3_3b s3_3a vb s3_3b vss nmos_lvt l=21n nfin=32
Nc3_3c s3_3b vb s3_3c vss nmos_lvt l=21n nfin=32
Nc3_3d s3_3c vb vss vss nmos_lvt l=21n nfin=32
Nc3_2 c3_2 vb s3_2a vss nmos_lvt l=21n nfin=16
Nc3_2b s3_2a vb s3_2b vss nmos_lvt l=21n nfin=16
Nc3_2c s3_2b vb s3_2c vss nmos_lvt l=21n nfin=16
Nc3_2d s3_2c vb vss vss nmos_lvt l=21n nfin=16
Nc3_1 c3_1 vb s3_1a vss nmos_lvt l=21n nfin=8
Nc3_1b s3_1a vb s3_1b vss nmos_lvt l=21n nfin=8
Nc3_1c s3_1b vb s3_1c vss nmos_lvt l=21n nfin=8
Nc3_1d s3_1c vb vss vss nmos_lvt l=21n nfin=8
Nc3_0 c3_0 vb s3_0a vss nmos_lvt l=21n nfin=4
Nc3_0b s3_0a vb s3_0b vss nmos_lvt l=21n nfin=4
Nc3_0c s3_0b vb s3_0c vss nmos_lvt l=21n nfin=4
Nc3_0d s3_0c vb vss vss nmos_lvt l=21n nfin=4
Nw3_4 t3 h3_4 c3_4 vss nmos_lvt l=21n nfin=16
Nw3_3 t3 h3_3 c3_3 vss nmos_lvt l=21n nfin=8
Nw3_2 t3 h3_2 c3_2 vss nmos_lvt l=21n nfin=4
Nw3_1 t3 h3_1 c3_1 vss nmos_lvt l=21n nfin=2
Nw3_0 t3 h3_0 c3_0 vss nmos_lvt l=21n nfin=1
Nx3_4 dump h3_4b c3_4 vss nmos_lvt l=21n nfin=16
Nx3_3 dump h3_3b c3_3 vss nmos_lvt l=21n nfin=8
Nx3_2 dump h3_2b c3_2 vss nmos_lvt l=21n nfin=4
Nx3_1 dump h3_1b c3_1 vss nmos_lvt l=21n nfin=2
Nx3_0 dump h3_0b c3_0 vss nmos_lvt l=21n nfin=1

* ---- dump pair: the unused units of both taps, half to each output ----
Ndp outp vdd dump vss nmos_slvt l=21n nfin=4      $ up to 2 x 31 units (90 uA at ss_hot_rlo) between the
Ndn outn vdd dump vss nmos_slvt l=21n nfin=4      $   two; gates at vdd, so they split it equally

* ---- code complements (static) ----
NPi2s h2sb h2s vdd vdd pmos_rvt l=21n nfin=1      $ inverters: they only hold switch gates; 1 fin rvt for
NNi2s h2sb h2s vss vss nmos_rvt l=21n nfin=1      $   the least leakage
NPi2_4 h2_4b h2_4 vdd vdd pmos_rvt l=21n nfin=1
NNi2_4 h2_4b h2_4 vss vss nmos_rvt l=21n nfin=1
NPi2_3 h2_3b h2_3 vdd vdd pmos_rvt l=21n nfin=1
NNi2_3 h2_3b h2_3 vss vss nmos_rvt l=21n nfin=1
NPi2_2 h2_2b h2_2 vdd vdd pmos_rvt l=21n nfin=1
NNi2_2 h2_2b h2_2 vss vss nmos_rvt l=21n nfin=1
NPi2_1 h2_1b h2_1 vdd vdd pmos_rvt l=21n nfin=1
NNi2_1 h2_1b h2_1 vss vss nmos_rvt l=21n nfin=1
NPi2_0 h2_0b h2_0 vdd vdd pmos_rvt l=21n nfin=1
NNi2_0 h2_0b h2_0 vss vss nmos_rvt l=21n nfin=1
NPi3s h3sb h3s vdd vdd pmos_rvt l=21n nfin=1
NNi3s h3sb h3s vss vss nmos_rvt l=21n nfin=1
NPi3_4 h3_4b h3_4 vdd vdd pmos_rvt l=21n nfin=1
NNi3_4 h3_4b h3_4 vss vss nmos_rvt l=21n nfin=1
NPi3_3 h3_3b h3_3 vdd vdd pmos_rvt l=21n nfin=1
NNi3_3 h3_3b h3_3 vss vss nmos_rvt l=21n nfin=1
NPi3_2 h3_2b h3_2 vdd vdd pmos_rvt l=21n nfin=1
NNi3_2 h3_2b h3_2 vss vss nmos_rvt l=21n nfin=1
NPi3_1 h3_1b h3_1 vdd vdd pmos_rvt l=21n nfin=1
NNi3_1 h3_1b h3_1 vss vss nmos_rvt l=21n nfin=1
NPi3_0 h3_0b h3_0 vdd vdd pmos_rvt l=21n nfin=1
NNi3_0 h3_0b h3_0 vss vss nmos_rvt l=21n nfin=1

* ---- common-mode loop: reference, replica, OTA, vb ----
Rv1 vdd vref {40k*rscale}                         $ vref = 5/7 vdd, 0.50 V at 0.70 V: the output common
Rv2 vref vss {100k*rscale}                        $   mode; 140 kohm draws 5 uA
Rcp inp icm {100k*rscale}                         $ the input common mode, for the replica's input device:
Rcn inn icm {100k*rscale}                         $   200 kohm across the CTLE's outputs, no DC current
Rrep vdd x {9.50k*rscale}                         $ replica branch at 1/5.7: its 19 uA through 5.3 R sits
*                                                     at x where the outputs sit (trimmed: 0.50 V at tt)
Nri x icm sr vss nmos_lvt l=21n nfin=5            $ the main pair's density, gate at the input common mode,
*                                                     so the replica tail sees the main tails' drain voltage
Nrt sr vb vss vss nmos_lvt l=21n nfin=25          $ (106 + 31) / 5.5 tail fins
NPbr x pg vdd vdd pmos_slvt l=21n nfin=1          $ 6 / 5.5 bleed fins
Nir iref iref vss vss nmos_lvt l=21n nfin=16      $ iref's diode, 1.25 uA/fin
Not ot iref vss vss nmos_lvt l=21n nfin=8         $ OTA tail, 10 uA
NNo1 om vref ot vss nmos_slvt l=21n nfin=2        $ OTA inputs, slvt at 2.5 uA/fin: the tail node stays
NNo2 og x ot vss nmos_slvt l=21n nfin=2           $   0.21 V up (ss_cold); x high pulls og low
NPo1 om om vdd vdd pmos_slvt l=21n nfin=4         $ mirror, slvt at 1.25 uA/fin (|Vgs| 0.22 V): the OTA's
NPo2 og om vdd vdd pmos_slvt l=21n nfin=4         $   output reaches the 0.40 to 0.50 V og needs
Cc og vdd {50f*cscale}                            $ the loop's dominant pole, far below the poles at vb
*                                                     and x: a 20 mV supply or -50 mV input common-mode step
*                                                     settles within 1 ns, at most 3 mV of overshoot
NPb vb og vdd vdd pmos_slvt l=21n nfin=8          $ og low -> more current into vb's diode -> more tail
NNvb vb vb vss vss nmos_lvt l=21n nfin=16         $ vb's diode at about u, like every tail: 20 uA
Nbk pg vb vss vss nmos_lvt l=21n nfin=8           $ 8 fins at u into the bleed's diode: the bleed tracks
NPd pg pg vdd vdd pmos_slvt l=21n nfin=1          $   the tails, so the loop still sets the common mode

* ---- wire loads: every net inside ----
Cw_sp sp vss {0.15f*cscale}
Cw_sn sn vss {0.15f*cscale}
Cw_t2 t2 vss {0.15f*cscale}
Cw_t2a t2a vss {0.15f*cscale}
Cw_t2b t2b vss {0.15f*cscale}
Cw_t3 t3 vss {0.15f*cscale}
Cw_t3a t3a vss {0.15f*cscale}
Cw_t3b t3b vss {0.15f*cscale}
Cw_c2_4 c2_4 vss {0.15f*cscale}
Cw_c2_3 c2_3 vss {0.15f*cscale}
Cw_c2_2 c2_2 vss {0.15f*cscale}
Cw_c2_1 c2_1 vss {0.15f*cscale}
Cw_c2_0 c2_0 vss {0.15f*cscale}
Cw_c3_4 c3_4 vss {0.15f*cscale}
Cw_c3_3 c3_3 vss {0.15f*cscale}
Cw_c3_2 c3_2 vss {0.15f*cscale}
Cw_c3_1 c3_1 vss {0.15f*cscale}
Cw_c3_0 c3_0 vss {0.15f*cscale}
Cw_dump dump vss {0.15f*cscale}
Cw_s2_4a s2_4a vss {0.15f*cscale}
Cw_s2_4b s2_4b vss {0.15f*cscale}
Cw_s2_4c s2_4c vss {0.15f*cscale}
Cw_s2_3a s2_3a vss {0.15f*cscale}
Cw_s2_3b s2_3b vss {0.15f*cscale}
Cw_s2_3c s2_3c vss {0.15f*cscale}
Cw_s2_2a s2_2a vss {0.15f*cscale}
Cw_s2_2b s2_2b vss {0.15f*cscale}
Cw_s2_2c s2_2c vss {0.15f*cscale}
Cw_s2_1a s2_1a vss {0.15f*cscale}
Cw_s2_1b s2_1b vss {0.15f*cscale}
Cw_s2_1c s2_1c vss {0.15f*cscale}
Cw_s2_0a s2_0a vss {0.15f*cscale}
Cw_s2_0b s2_0b vss {0.15f*cscale}
Cw_s2_0c s2_0c vss {0.15f*cscale}
Cw_s3_4a s3_4a vss {0.15f*cscale}
Cw_s3_4b s3_4b vss {0.15f*cscale}
Cw_s3_4c s3_4c vss {0.15f*cscale}
Cw_s3_3a s3_3a vss {0.15f*cscale}
Cw_s3_3b s3_3b vss {0.15f*cscale}
Cw_s3_3c s3_3c vss {0.15f*cscale}
Cw_s3_2a s3_2a vss {0.15f*cscale}
Cw_s3_2b s3_2b vss {0.15f*cscale}
Cw_s3_2c s3_2c vss {0.15f*cscale}
Cw_s3_1a s3_1a vss {0.15f*cscale}
Cw_s3_1b s3_1b vss {0.15f*cscale}
Cw_s3_1c s3_1c vss {0.15f*cscale}
Cw_s3_0a s3_0a vss {0.15f*cscale}
Cw_s3_0b s3_0b vss {0.15f*cscale}
Cw_s3_0c s3_0c vss {0.15f*cscale}
Cw_h2sb h2sb vss {0.15f*cscale}
Cw_h2_4b h2_4b vss {0.15f*cscale}
Cw_h2_3b h2_3b vss {0.15f*cscale}
Cw_h2_2b h2_2b vss {0.15f*cscale}
Cw_h2_1b h2_1b vss {0.15f*cscale}
Cw_h2_0b h2_0b vss {0.15f*cscale}
Cw_h3sb h3sb vss {0.15f*cscale}
Cw_h3_4b h3_4b vss {0.15f*cscale}
Cw_h3_3b h3_3b vss {0.15f*cscale}
Cw_h3_2b h3_2b vss {0.15f*cscale}
Cw_h3_1b h3_1b vss {0.15f*cscale}
Cw_h3_0b h3_0b vss {0.15f*cscale}
Cw_vref vref vss {0.15f*cscale}
Cw_icm icm vss {0.15f*cscale}
Cw_x x vss {0.15f*cscale}
Cw_sr sr vss {0.15f*cscale}
Cw_ot ot vss {0.15f*cscale}
Cw_om om vss {0.15f*cscale}
Cw_og og vss {0.15f*cscale}
Cw_vb vb vss {0.15f*cscale}
Cw_pg pg vss {0.15f*cscale}
.ends summer
