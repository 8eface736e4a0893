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
*   x   = !xb
*   d   = !xb, db = !x          clocked (C2MOS) drivers, on while clk is high: the latch is the output
*                               stage, so clk -> d is one stage. While clk is low the drivers float and two
*                               clocked keepers hold d and db from each other (static hold, no fight while
*                               the drivers are on).
* Paths: sel -> d: pass gate, mux gate, driver (sb in parallel); dp -> d: inverter, mux gate, driver;
* clk -> d: driver (its pmos through the local clkb inverter). db is one small stage behind d.
*
* Flavours: slvt on the timed path (slow corners at 0.665 V); lvt for the force logic and the keepers,
* which are untimed and small. Loads: d and db each drive 1 fF*cscale*pair_wire of wire (slice.sp), the
* next mux's sel (d only), two summer tap gates and a demux capture input: about 2 to 3 fF.
* Every net inside carries 0.15 fF*cscale*wire (wire = pair_wire in the slice); the ports' wires are in
* the level above (slice.sp: d, db, dp, dn; sel is the previous slice's d).
.subckt mux dp dn sel frc fsel clk d db vdd vss wire=1

* force select: s = frc ? fsel : sel
Nfrcn frcb frc vss vss nmos_lvt l=21n nfin=1        $ frcb for the force gates: static, minimum
Nfrcp frcb frc vdd vdd pmos_lvt l=21n nfin=1        $   likewise
Nsgn s frcb sel vss nmos_slvt l=21n nfin=4          $ sel pass gate, on in mission mode: 4 fins keep its
Nsgp s frc sel vdd pmos_slvt l=21n nfin=4           $   resistance small against s's 1 fF (3 fins cost 1 ps)
Nfgn s frc fsel vss nmos_lvt l=21n nfin=1           $ fsel pass gate, on in calibration only: untimed,
Nfgp s frcb fsel vdd pmos_lvt l=21n nfin=1          $   minimum (its drain still loads s)

* sb = !s
Nsbn sb s vss vss nmos_slvt l=21n nfin=3            $ drives the mux gates' sb halves (5+5 fins) and wire
Nsbp sb s vdd vdd pmos_slvt l=21n nfin=3            $   as wide: both edges of sb are timed

* data inverters
Nipn dpb dp vss vss nmos_slvt l=21n nfin=5          $ drives the mux gate and, through it, the d driver's
Nipp dpb dp vdd vdd pmos_slvt l=21n nfin=5          $   20 fins; 5 fins is the SR output's load budget
Ninn dnb dn vss vss nmos_slvt l=21n nfin=5          $ same for dn
Ninp dnb dn vdd vdd pmos_slvt l=21n nfin=5

* xb = s ? dpb : dnb
Ntpn xb s dpb vss nmos_slvt l=21n nfin=5            $ mux gate P, nmos on s: as wide as the inverter
Ntpp xb sb dpb vdd pmos_slvt l=21n nfin=5           $   behind it, so the pair adds one RC, not a stage
Ntnn xb sb dnb vss nmos_slvt l=21n nfin=5           $ mux gate N, pmos on s
Ntnp xb s dnb vdd pmos_slvt l=21n nfin=5

* x = !xb, for db
Nxn x xb vss vss nmos_slvt l=21n nfin=3             $ drives db's driver (20 fins): a fan-out of 3
Nxp x xb vdd vdd pmos_slvt l=21n nfin=3

* local clkb
Nckn clkb clk vss vss nmos_slvt l=21n nfin=6        $ drives the two drivers' clocked pmos (24 fins): its
Nckp clkb clk vdd vdd pmos_slvt l=21n nfin=6        $   delay is in d's rising clk -> d, so 6 fins

* d = !xb while clk is high
Nd1p dq xb vdd vdd pmos_slvt l=21n nfin=12          $ pull-up stack, 12 fins each: d's rise into ~2.5 fF
Nd2p d clkb dq vdd pmos_slvt l=21n nfin=12          $   clocked device on the output side (no charge
Nd2n d clk dr vss nmos_slvt l=21n nfin=8            $   sharing into d when clk opens); pull-down 8 fins
Nd1n dr xb vss vss nmos_slvt l=21n nfin=8           $   (nmos about 1.5x stronger per fin)
* db = !x while clk is high
Nb1p bq x vdd vdd pmos_slvt l=21n nfin=12           $ same as d's driver: same load
Nb2p db clkb bq vdd pmos_slvt l=21n nfin=12
Nb2n db clk br vss nmos_slvt l=21n nfin=8
Nb1n br x vss vss nmos_slvt l=21n nfin=8

* keepers while clk is low: d <- !db, db <- !d
Nk1p k1p db vdd vdd pmos_lvt l=21n nfin=1           $ minimum: they only hold d against leakage and the
Nk1q d clk k1p vdd pmos_lvt l=21n nfin=1            $   taps' coupling, and are off while the drivers
Nk1m d clkb k1n vss nmos_lvt l=21n nfin=1           $   write
Nk1n k1n db vss vss nmos_lvt l=21n nfin=1
Nk2p k2p d vdd vdd pmos_lvt l=21n nfin=1            $ same for db
Nk2q db clk k2p vdd pmos_lvt l=21n nfin=1
Nk2m db clkb k2n vss nmos_lvt l=21n nfin=1
Nk2n k2n d vss vss nmos_lvt l=21n nfin=1

* wires on every net inside
Cw_frcb frcb vss {0.15f*cscale*wire}
Cw_s s vss {0.15f*cscale*wire}
Cw_sb sb vss {0.15f*cscale*wire}
Cw_dpb dpb vss {0.15f*cscale*wire}
Cw_dnb dnb vss {0.15f*cscale*wire}
Cw_xb xb vss {0.15f*cscale*wire}
Cw_x x vss {0.15f*cscale*wire}
Cw_clkb clkb vss {0.15f*cscale*wire}
Cw_dq dq vss {0.15f*cscale*wire}
Cw_dr dr vss {0.15f*cscale*wire}
Cw_bq bq vss {0.15f*cscale*wire}
Cw_br br vss {0.15f*cscale*wire}
Cw_k1p k1p vss {0.15f*cscale*wire}
Cw_k1n k1n vss {0.15f*cscale*wire}
Cw_k2p k2p vss {0.15f*cscale*wire}
Cw_k2n k2n vss {0.15f*cscale*wire}
.ends mux
