* mux: speculative mux-latch of one slice, d = frc ? (fsel ? dp : dn) : (sel ? dp : dn) (doc/notes/digital.md)
.subckt mux dp dn sel frc fsel clk d db vdd vss wire=1

* force select: s = frc ? fsel : sel
* frcb for the force gates: static, minimum
Nfrcn frcb frc vss vss nmos_lvt l=21n nfin=1
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08
Nfrcp frcb frc vdd vdd pmos_lvt l=21n nfin=1
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08
* sel pass gate, on in mission mode: 4 fins keep its resistance small against s's 1.2 fF
Nsgn s frcb sel vss nmos_slvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Nsgp s frc sel vdd pmos_slvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
* fsel pass gate, on in calibration only: untimed, minimum (its drain still loads s)
Nfgn s frc fsel vss nmos_lvt l=21n nfin=1
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08
Nfgp s frcb fsel vdd pmos_lvt l=21n nfin=1
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08

* sb = !s: drives the mux gates' sb halves (6+6 fins) and wire; as wide as it is tall, since both
* edges of sb are timed
Nsbn sb s vss vss nmos_slvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Nsbp sb s vdd vdd pmos_slvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07

* data inverters: drive the mux gate and, through it, the d driver's 72 fins; 5 fins is the load an
* SR output can carry
Nipn dpb dp vss vss nmos_slvt l=21n nfin=5
+ asej=4.455e-15 adej=4.455e-15 psej=3.3e-07 pdej=3.3e-07
Nipp dpb dp vdd vdd pmos_slvt l=21n nfin=5
+ asej=4.455e-15 adej=4.455e-15 psej=3.3e-07 pdej=3.3e-07
Ninn dnb dn vss vss nmos_slvt l=21n nfin=5
+ asej=4.455e-15 adej=4.455e-15 psej=3.3e-07 pdej=3.3e-07
Ninp dnb dn vdd vdd pmos_slvt l=21n nfin=5
+ asej=4.455e-15 adej=4.455e-15 psej=3.3e-07 pdej=3.3e-07

* xb = s ? dpb : dnb: 6+6 fins, a little wider than the inverters behind them (8+8 put more junction
* on xb and were up to 1 ps slower from dp to d)
Ntpn xb s dpb vss nmos_slvt l=21n nfin=6
+ asej=5.346e-15 adej=5.346e-15 psej=3.96e-07 pdej=3.96e-07
Ntpp xb sb dpb vdd pmos_slvt l=21n nfin=6
+ asej=5.346e-15 adej=5.346e-15 psej=3.96e-07 pdej=3.96e-07
Ntnn xb sb dnb vss nmos_slvt l=21n nfin=6
+ asej=5.346e-15 adej=5.346e-15 psej=3.96e-07 pdej=3.96e-07
Ntnp xb s dnb vdd pmos_slvt l=21n nfin=6
+ asej=5.346e-15 adej=5.346e-15 psej=3.96e-07 pdej=3.96e-07

* local clkb for the driver's pmos: it falls with clk's rise, in d's rising clk -> d, so 28 fins, and
* 4 fins of pmos put its threshold low; its rise is untimed
Nckn clkb clk vss vss nmos_slvt l=21n nfin=28
+ asej=2.495e-14 adej=2.495e-14 psej=1.848e-06 pdej=1.848e-06
Nckp clkb clk vdd vdd pmos_slvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07

* d = !xb while clk is high: the latch is the output stage. Stacks of 42 pmos and 30 nmos fins drive d's
* 6 fF (1 fF of wire, four tap gates, the next mux's sel, two demux flops, db's inverter and their own
* junctions) in 8.6 ps from clk at ss_hot; 18/13 fins took 14.4 ps once every junction counted. The
* clocked devices sit on the output side, so their inner nodes stand precharged when clk opens.
Nd1p dq xb vdd vdd pmos_slvt l=21n nfin=42
+ asej=3.742e-14 adej=3.742e-14 psej=2.772e-06 pdej=2.772e-06
Nd2p d clkb dq vdd pmos_slvt l=21n nfin=42
+ asej=3.742e-14 adej=3.742e-14 psej=2.772e-06 pdej=2.772e-06
Nd2n d clk dr vss nmos_slvt l=21n nfin=30
+ asej=2.673e-14 adej=2.673e-14 psej=1.98e-06 pdej=1.98e-06
Nd1n dr xb vss vss nmos_slvt l=21n nfin=30
+ asej=2.673e-14 adej=2.673e-14 psej=1.98e-06 pdej=1.98e-06

* db = !d: 4/5 fins keep its gates off d (7/10 fins cost clk -> d 0.6 ps); db drives its wire and the
* taps' other gates, 11 ps behind d at the slow corners
Nbn db d vss vss nmos_slvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Nbp db d vdd vdd pmos_slvt l=21n nfin=5
+ asej=4.455e-15 adej=4.455e-15 psej=3.3e-07 pdej=3.3e-07

* keeper: d = !db while the driver is off. A demux flop's master opens onto a held d (d2, d3) and holds
* the old bit through its own keeper until its inverter flips; behind 1+1 fins d moved 82 mV for 30 ps
* at ss_hot_rlo (a tap gate and the next mux's sel). pmos 5 fins, nmos 4: the keeper fights the driver
* until db flips, and the nmos fights d's rise, which the local clkb already slows: clk -> d 9.8 ps at
* ss_hot against its 10 ps budget (9.4 with nmos 3, whose held-low d3 rose 65.1 mV at ff, 0 C, high R and C).
Nkn d db vss vss nmos_lvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Nkp d db vdd vdd pmos_lvt l=21n nfin=5
+ asej=4.455e-15 adej=4.455e-15 psej=3.3e-07 pdej=3.3e-07

* wires on every net inside
Cw_frcb frcb vss {0.15f*cscale*wire}
Cw_s s vss {0.15f*cscale*wire}
Cw_sb sb vss {0.15f*cscale*wire}
Cw_dpb dpb vss {0.15f*cscale*wire}
Cw_dnb dnb vss {0.15f*cscale*wire}
Cw_xb xb vss {0.15f*cscale*wire}
Cw_clkb clkb vss {0.15f*cscale*wire}
Cw_dq dq vss {0.15f*cscale*wire}
Cw_dr dr vss {0.15f*cscale*wire}
.ends mux
