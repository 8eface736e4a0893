* mux: the speculative mux-latch of one Unaroll slice.
*
*   d = frc ? (fsel ? dp : dn) : (sel ? dp : dn), transparent while clk is high, holding while clk is low;
*   db is the complement of d.
*
* dp/dn are the SR-latch outputs of the slice's P (+h1) and N (-h1) StrongARMs; sel is d of the previous
* slice; clk is this slice's buffered phase (high for the 2 UI after the slice samples). The latch breaks
* the ring that the four muxes would otherwise form through their sel inputs (design review R1): while
* clk is low, no change of sel, dp or dn reaches d.
*
* Structure (static CMOS with transmission gates; the output stage is the latch):
*   s   = frc ? fsel : sel      two pass gates set by the static code frc: in mission mode sel meets one
*                               pass gate and no logic stage (force gates included in sel -> d)
*   sb  = !s
*   dpb = !dp, dnb = !dn        inverters: they isolate the StrongARMs' SR outputs from the mux and give
*                               the pass-gate mux full CMOS drive (each SR output sees one inverter)
*   xb  = s ? dpb : dnb         pass-gate 2:1 mux: half of each gate is switched by s itself, so both
*                               senses of a sel change (d = sel or d = !sel) start without waiting for sb
*   d   = !xb                   clocked (C2MOS) driver, on while clk is high: the latch is the output
*                               stage, so clk -> d is one stage (its pmos through the local clkb inverter)
*   db  = !d                    a static inverter on d: db follows d, held or not
*   d  <- !db                   a 1-fin keeper inverter holds d while the driver is off (clk low)
* The keeper is not clocked: against the driver's 13/18 fins it costs 0.5 to 1 ps (ss_hot: sel -> d 0.5,
* clk -> d 0.9, sel -> db 1.1 ps, against no keeper at all), and saves the two devices of a clocked one.
* db is one inverter behind d: 7 ps at the slow corners, and on clk -> d 7 to 8 ps, where the first
* design's db was as early as d. That design had a clocked driver of its own for db (from a copy
* x = !xb) and clocked keepers on both outputs: 36 devices, now 26. d is the timed output: it is the next
* mux's sel and what the demux captures; on the tap-2 loop's path (dp -> d, sel -> d) db is as late as
* before.
* Paths: sel -> d: pass gate, mux gate, driver (sb in parallel); dp -> d: inverter, mux gate, driver;
* clk -> d: driver. db: the same plus its inverter.
*
* Flavours: slvt on the timed path (slow corners at 0.665 V); lvt for the force logic and the keeper,
* which are untimed and small. Loads (slice.sp, rx.sp): d and db each drive 1 fF*cscale*pair_wire of wire
* and four 5-fin tap gates (pairs a and b in the summers of slices k+2 and k+3, taps 2 and 3); d also
* drives the next mux's sel pass gate and the demux's capture flops (d0, d1: one input each; d2, d3: two;
* each a 1+1-fin pass gate); db has no other load: about 2 to 3 fF.
* Every net inside carries 0.15 fF*cscale*wire (wire = pair_wire in the slice); the ports' wires are in
* the level above (slice.sp: d, db, dp, dn; sel is the previous slice's d).
.subckt mux dp dn sel frc fsel clk d db vdd vss wire=1

* force select: s = frc ? fsel : sel
Nfrcn frcb frc vss vss nmos_lvt l=21n nfin=1        $ frcb for the force gates: static, minimum
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08
Nfrcp frcb frc vdd vdd pmos_lvt l=21n nfin=1        $   likewise
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08
Nsgn s frcb sel vss nmos_slvt l=21n nfin=4          $ sel pass gate, on in mission mode: 4 fins keep its
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Nsgp s frc sel vdd pmos_slvt l=21n nfin=4           $   resistance small against s's 1.2 fF
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Nfgn s frc fsel vss nmos_lvt l=21n nfin=1           $ fsel pass gate, on in calibration only: untimed,
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08
Nfgp s frcb fsel vdd pmos_lvt l=21n nfin=1          $   minimum (its drain still loads s)
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08

* sb = !s
Nsbn sb s vss vss nmos_slvt l=21n nfin=4            $ drives the mux gates' sb halves (6+6 fins) and wire
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
Nsbp sb s vdd vdd pmos_slvt l=21n nfin=4            $   as wide: both edges of sb are timed
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07

* data inverters
Nipn dpb dp vss vss nmos_slvt l=21n nfin=5          $ drive the mux gate and, through it, the d driver's
+ asej=4.455e-15 adej=4.455e-15 psej=3.3e-07 pdej=3.3e-07
Nipp dpb dp vdd vdd pmos_slvt l=21n nfin=5          $   31 fins; 5 fins is the SR output's load budget
+ asej=4.455e-15 adej=4.455e-15 psej=3.3e-07 pdej=3.3e-07
Ninn dnb dn vss vss nmos_slvt l=21n nfin=5          $ same for dn
+ asej=4.455e-15 adej=4.455e-15 psej=3.3e-07 pdej=3.3e-07
Ninp dnb dn vdd vdd pmos_slvt l=21n nfin=5
+ asej=4.455e-15 adej=4.455e-15 psej=3.3e-07 pdej=3.3e-07

* xb = s ? dpb : dnb
Ntpn xb s dpb vss nmos_slvt l=21n nfin=6            $ mux gate P, nmos on s: a little wider than the
+ asej=5.346e-15 adej=5.346e-15 psej=3.96e-07 pdej=3.96e-07
Ntpp xb sb dpb vdd pmos_slvt l=21n nfin=6           $   inverter behind it, for the driver's 31 fins
+ asej=5.346e-15 adej=5.346e-15 psej=3.96e-07 pdej=3.96e-07
Ntnn xb sb dnb vss nmos_slvt l=21n nfin=6           $ mux gate N, pmos on s
+ asej=5.346e-15 adej=5.346e-15 psej=3.96e-07 pdej=3.96e-07
Ntnp xb s dnb vdd pmos_slvt l=21n nfin=6
+ asej=5.346e-15 adej=5.346e-15 psej=3.96e-07 pdej=3.96e-07

* local clkb for the driver's pmos
Nckn clkb clk vss vss nmos_slvt l=21n nfin=10       $ clkb falls with clk's rise: in d's rising clk -> d,
+ asej=8.91e-15 adej=8.91e-15 psej=6.6e-07 pdej=6.6e-07
Nckp clkb clk vdd vdd pmos_slvt l=21n nfin=4        $   so 10 fins (8: +0.7 ps); its rise is untimed
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07

* d = !xb while clk is high
Nd1p dq xb vdd vdd pmos_slvt l=21n nfin=18          $ pull-up stack, 18 fins each: d's rise into ~3 fF
+ asej=1.604e-14 adej=1.604e-14 psej=1.188e-06 pdej=1.188e-06
Nd2p d clkb dq vdd pmos_slvt l=21n nfin=18          $   (wire, taps, next sel, demux and db's inverter);
+ asej=1.604e-14 adej=1.604e-14 psej=1.188e-06 pdej=1.188e-06
Nd2n d clk dr vss nmos_slvt l=21n nfin=13           $   clocked device on the output side (no charge
+ asej=1.158e-14 adej=1.158e-14 psej=8.58e-07 pdej=8.58e-07
Nd1n dr xb vss vss nmos_slvt l=21n nfin=13          $   sharing into d when clk opens); pull-down 13 fins
+ asej=1.158e-14 adej=1.158e-14 psej=8.58e-07 pdej=8.58e-07

* db = !d
Nbn db d vss vss nmos_slvt l=21n nfin=7             $ db drives its wire and the taps' other gates (about
+ asej=6.237e-15 adej=6.237e-15 psej=4.62e-07 pdej=4.62e-07
Nbp db d vdd vdd pmos_slvt l=21n nfin=10            $   2 fF): 7/10 fins, 7 ps behind d, 17 fins on d
+ asej=8.91e-15 adej=8.91e-15 psej=6.6e-07 pdej=6.6e-07

* keeper: d = !db while the driver is off
Nkn d db vss vss nmos_lvt l=21n nfin=1              $ minimum: it only holds d against leakage and the
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08
Nkp d db vdd vdd pmos_lvt l=21n nfin=1              $   taps' coupling, and the driver overrides it
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08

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
