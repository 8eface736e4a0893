* Unaroll bench sources: the far end of the channel, and the last stage of the clock distribution.

* The channel's far end: a 0.8 Vppd NRZ source of 50 ohm a side, AC coupled. Its B sources (srcp, srcn:
* open-circuit voltage, +-0.4 V a side, tanh edges) are written into each bench deck by benches/prbs.py.
* Fixed values, no rscale/cscale spread.
.subckt driver srcp srcn txp txn
Rsp srcp ap 50             $ source resistance, true side: back-terminates the 50 ohm line
Ccp ap txp 100n            $ coupling capacitor: corner 1/(2 pi 100n 100) = 16 kHz, droop 0.4 % over 40 ns
Rsn srcn an 50             $ source resistance, complement side
Ccn an txn 100n            $ coupling capacitor, complement side
.ends driver

* The bench phases' ideal waveform, 0 to 1: a 4 GHz sine through tanh, rising through 0.5 at r, flat
* between its edges, 8 ps from 10 to 90 % (10.9466 = atanh(0.8) / sin(2 pi 4 GHz 4 ps)). clockfrom rests
* at 0 until the trough before r. Functions of time in B sources set no simulator breakpoints; PWL and
* pulse corners do, and the steps cut after each cost the lane a sixth of its transient.
.func clockwave(t, r) {0.5+0.5*tanh(10.9466*sin(2*pi*4e9*(t-r)))}
.func clockfrom(t, r) {t < r-62.5p ? 0 : clockwave(t, r)}

* One bench phase as a clock distribution delivers it: a rail-to-rail ideal waveform (ckgen) through
* two CMOS inverters on the distribution's own supply (vck) and 2 fF of route. The phases' timing
* reference is ckgen's 50 % crossing. On-die parts of the clock generation, outside the receiver and
* its energy.
.subckt clkdrv ckgen ckout vck vss
* first stage: the ideal waveform sees gates only
N1n ckm ckgen vss vss nmos_slvt l=21n nfin=2
+ asej=1.782e-15 adej=1.782e-15 psej=1.32e-07 pdej=1.32e-07
N1p ckm ckgen vck vck pmos_slvt l=21n nfin=3
+ asej=2.673e-15 adej=2.673e-15 psej=1.98e-07 pdej=1.98e-07
* last stage: 3/4 fins give a 20-80 % edge of 14 to 16 ps into the route and a clock buffer's input
* at the slow corners (11 ps at tt, 8 to 9 ps at ff_cold), the slow end of what the buffers expect
N2n ckout ckm vss vss nmos_slvt l=21n nfin=3
+ asej=2.673e-15 adej=2.673e-15 psej=1.98e-07 pdej=1.98e-07
N2p ckout ckm vck vck pmos_slvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Cw_ckm ckm vss {0.15f*cscale}
Cr ckout vss {2f*cscale}
.ends clkdrv

* A decision as the StrongARM's SR latch delivers it (dp, dn, e): an ideal waveform (in) through an
* inverter and an output stage of the latch's strength, its 6-fin lvt set/reset nmos and 3-fin lvt
* pmos, on the supply vd.
.subckt srdrv in out vd vss
N1n m in vss vss nmos_lvt l=21n nfin=2
+ asej=1.782e-15 adej=1.782e-15 psej=1.32e-07 pdej=1.32e-07
N1p m in vd vd pmos_lvt l=21n nfin=3
+ asej=2.673e-15 adej=2.673e-15 psej=1.98e-07 pdej=1.98e-07
N2n out m vss vss nmos_lvt l=21n nfin=6
+ asej=5.346e-15 adej=5.346e-15 psej=3.96e-07 pdej=3.96e-07
N2p out m vd vd pmos_lvt l=21n nfin=3
+ asej=2.673e-15 adej=2.673e-15 psej=1.98e-07 pdej=1.98e-07
Cw_m m vss {0.15f*cscale}
.ends srdrv

* A decision as the mux-latch's output delivers it (d0..d3): an ideal waveform through an inverter and
* a copy of the mux's output stage (slvt stacks of 18 pmos and 13 nmos fins, the clocked devices held
* on), on the supply vd.
.subckt muxdrv in out vd vss
N1n m in vss vss nmos_slvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
N1p m in vd vd pmos_slvt l=21n nfin=6
+ asej=5.346e-15 adej=5.346e-15 psej=3.96e-07 pdej=3.96e-07
N2p dq m vd vd pmos_slvt l=21n nfin=18
+ asej=1.604e-14 adej=1.604e-14 psej=1.188e-06 pdej=1.188e-06
N3p out vss dq vd pmos_slvt l=21n nfin=18
+ asej=1.604e-14 adej=1.604e-14 psej=1.188e-06 pdej=1.188e-06
N3n out vd dr vss nmos_slvt l=21n nfin=13
+ asej=1.158e-14 adej=1.158e-14 psej=8.58e-07 pdej=8.58e-07
N2n dr m vss vss nmos_slvt l=21n nfin=13
+ asej=1.158e-14 adej=1.158e-14 psej=8.58e-07 pdej=8.58e-07
Cw_m m vss {0.15f*cscale}
Cw_dq dq vss {0.15f*cscale}
Cw_dr dr vss {0.15f*cscale}
.ends muxdrv
