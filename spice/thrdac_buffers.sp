* thrdac_buffers: code buffers of the threshold DACs, one set driving the rails of N networks (doc/notes/slicer.md)
.subckt thrdac_buffers b7 b6 b5 b4 b3 b2 b1 b0 o7 o6 o5 o4 o3 o2 o1 o0 p7 p6 p5 p4 p3 p2 p1 p0 vdd vss
+ networks=1
* Each code input drives only gates: stage 1 (o = !b) drives node b's resistor of every network on the
* rails and stage 2, stage 2 (p = b) drives node a's. Every fin count is times networks and every
* pull-up divided by it, so each network sees the on-resistance that one set of its own would give it:
* on b7..b4 0.1 to 0.15 % of its resistor (thrdac_network's resistors are R/2^j less that at tt). At
* code 0 a's bits are all low and b's all high, so on-resistances, which do not follow rscale, shift a
* and b apart; at 0.5 % (a quarter of these fins) the code-0 threshold moved by 0.76 mV from tt to
* ss_hot_rlo at the nodes, now 0.21.
*
* rx.sp drives its eight h1 networks from one set (networks=8), across the four slices. What the shared
* rails cost:
* - IR drop. The rails carry the eight networks' DC currents: up to 77 uA on p7 and 34 uA on o7 (bits 7
*   and 6 are tied off in h1), 18 uA on the live rails (ss_hot_rlo). A route resistance shared by the
*   eight moves every h1 threshold alike, P up and N down: 15 uV an ohm at the nodes on the four tied-off
*   rails, 1 uV an ohm on the twelve others (ss_hot_rlo, all eight networks lumped at the far end). Route
*   budget: 10 ohm on the tied-off rails, 100 ohm on the others (the rails' 1 fF of wire in rx.sp is 5 um
*   of M4, 100 ohm at its 24 nm width; the tied-off rails take ten times that width): at most 0.25 mV at
*   the nodes, 0.4 mV at the slicer input, against 2 mV for h1 at code 0. The trim, set at h1 code 0,
*   takes it out with the slicers' own offsets.
* - Kickback. A StrongARM's decision kicks its thp/thn (8.8 mV of common mode, 1.2 mV differential at
*   tt); it reaches the rails through resistors of 66.68 kohm and more, into the buffers' 10 to 300 ohm
*   (or a pull-up of R/10 over the networks), and moved another network on the same rails by 0.3 uV.

* ---- buffers ----
* b7: 64 n / 96 p fins a network, 0.08 kohm at tt
Ni7n o7 b7 vss vss nmos_lvt l=21n nfin={64*networks}
+ asej={64*networks*8.91e-16} adej={64*networks*8.91e-16} psej={64*networks*6.6e-08} pdej={64*networks*6.6e-08}
Ni7p o7 b7 vdd vdd pmos_lvt l=21n nfin={96*networks}
+ asej={96*networks*8.91e-16} adej={96*networks*8.91e-16} psej={96*networks*6.6e-08} pdej={96*networks*6.6e-08}
Nq7n p7 o7 vss vss nmos_lvt l=21n nfin={64*networks}
+ asej={64*networks*8.91e-16} adej={64*networks*8.91e-16} psej={64*networks*6.6e-08} pdej={64*networks*6.6e-08}
Nq7p p7 o7 vdd vdd pmos_lvt l=21n nfin={96*networks}
+ asej={96*networks*8.91e-16} adej={96*networks*8.91e-16} psej={96*networks*6.6e-08} pdej={96*networks*6.6e-08}
* b6..b4: half the fins a bit down
Ni6n o6 b6 vss vss nmos_lvt l=21n nfin={32*networks}
+ asej={32*networks*8.91e-16} adej={32*networks*8.91e-16} psej={32*networks*6.6e-08} pdej={32*networks*6.6e-08}
Ni6p o6 b6 vdd vdd pmos_lvt l=21n nfin={48*networks}
+ asej={48*networks*8.91e-16} adej={48*networks*8.91e-16} psej={48*networks*6.6e-08} pdej={48*networks*6.6e-08}
Nq6n p6 o6 vss vss nmos_lvt l=21n nfin={32*networks}
+ asej={32*networks*8.91e-16} adej={32*networks*8.91e-16} psej={32*networks*6.6e-08} pdej={32*networks*6.6e-08}
Nq6p p6 o6 vdd vdd pmos_lvt l=21n nfin={48*networks}
+ asej={48*networks*8.91e-16} adej={48*networks*8.91e-16} psej={48*networks*6.6e-08} pdej={48*networks*6.6e-08}
Ni5n o5 b5 vss vss nmos_lvt l=21n nfin={16*networks}
+ asej={16*networks*8.91e-16} adej={16*networks*8.91e-16} psej={16*networks*6.6e-08} pdej={16*networks*6.6e-08}
Ni5p o5 b5 vdd vdd pmos_lvt l=21n nfin={24*networks}
+ asej={24*networks*8.91e-16} adej={24*networks*8.91e-16} psej={24*networks*6.6e-08} pdej={24*networks*6.6e-08}
Nq5n p5 o5 vss vss nmos_lvt l=21n nfin={16*networks}
+ asej={16*networks*8.91e-16} adej={16*networks*8.91e-16} psej={16*networks*6.6e-08} pdej={16*networks*6.6e-08}
Nq5p p5 o5 vdd vdd pmos_lvt l=21n nfin={24*networks}
+ asej={24*networks*8.91e-16} adej={24*networks*8.91e-16} psej={24*networks*6.6e-08} pdej={24*networks*6.6e-08}
Ni4n o4 b4 vss vss nmos_lvt l=21n nfin={8*networks}
+ asej={8*networks*8.91e-16} adej={8*networks*8.91e-16} psej={8*networks*6.6e-08} pdej={8*networks*6.6e-08}
Ni4p o4 b4 vdd vdd pmos_lvt l=21n nfin={12*networks}
+ asej={12*networks*8.91e-16} adej={12*networks*8.91e-16} psej={12*networks*6.6e-08} pdej={12*networks*6.6e-08}
Nq4n p4 o4 vss vss nmos_lvt l=21n nfin={8*networks}
+ asej={8*networks*8.91e-16} adej={8*networks*8.91e-16} psej={8*networks*6.6e-08} pdej={8*networks*6.6e-08}
Nq4p p4 o4 vdd vdd pmos_lvt l=21n nfin={12*networks}
+ asej={12*networks*8.91e-16} adej={12*networks*8.91e-16} psej={12*networks*6.6e-08} pdej={12*networks*6.6e-08}
* b3: 3/6 fins a network, 0.2 % of its resistor
Ni3n o3 b3 vss vss nmos_lvt l=21n nfin={3*networks}
+ asej={3*networks*8.91e-16} adej={3*networks*8.91e-16} psej={3*networks*6.6e-08} pdej={3*networks*6.6e-08}
Ni3p o3 b3 vdd vdd pmos_lvt l=21n nfin={6*networks}
+ asej={6*networks*8.91e-16} adej={6*networks*8.91e-16} psej={6*networks*6.6e-08} pdej={6*networks*6.6e-08}
Nq3n p3 o3 vss vss nmos_lvt l=21n nfin={3*networks}
+ asej={3*networks*8.91e-16} adej={3*networks*8.91e-16} psej={3*networks*6.6e-08} pdej={3*networks*6.6e-08}
Nq3p p3 o3 vdd vdd pmos_lvt l=21n nfin={6*networks}
+ asej={6*networks*8.91e-16} adej={6*networks*8.91e-16} psej={6*networks*6.6e-08} pdej={6*networks*6.6e-08}
* b2, b1: stage 1 3/3 fins a network (0.05 to 0.1 %)
Ni2n o2 b2 vss vss nmos_lvt l=21n nfin={3*networks}
+ asej={3*networks*8.91e-16} adej={3*networks*8.91e-16} psej={3*networks*6.6e-08} pdej={3*networks*6.6e-08}
Ni2p o2 b2 vdd vdd pmos_lvt l=21n nfin={3*networks}
+ asej={3*networks*8.91e-16} adej={3*networks*8.91e-16} psej={3*networks*6.6e-08} pdej={3*networks*6.6e-08}
Ni1n o1 b1 vss vss nmos_lvt l=21n nfin={3*networks}
+ asej={3*networks*8.91e-16} adej={3*networks*8.91e-16} psej={3*networks*6.6e-08} pdej={3*networks*6.6e-08}
Ni1p o1 b1 vdd vdd pmos_lvt l=21n nfin={3*networks}
+ asej={3*networks*8.91e-16} adej={3*networks*8.91e-16} psej={3*networks*6.6e-08} pdej={3*networks*6.6e-08}
* b2..b0 stage 2, and b0's stage 1: an nmos with a pull-up of a tenth of its resistor (of the networks'
* resistors in parallel), one device instead of two. With the nmos off the branch is R + R/10 to vdd, so
* each of these steps comes out about 1.3 % short of its weight (0.03 mV on b0). Each pull-up draws 0.8
* to 3.3 uA a network while its nmos is on; the larger bits would draw 6 to 105 uA, so they keep CMOS
* stages. 4 fins a network keep the low level at 0.3 % of vdd (b0's stage 1, 1 fin, drives node b only
* through 8.5 Mohm).
Nq2n p2 o2 vss vss nmos_lvt l=21n nfin={4*networks}
+ asej={4*networks*8.91e-16} adej={4*networks*8.91e-16} psej={4*networks*6.6e-08} pdej={4*networks*6.6e-08}
Rpq2 vdd p2 {213.62k*rscale/networks}
Nq1n p1 o1 vss vss nmos_lvt l=21n nfin={4*networks}
+ asej={4*networks*8.91e-16} adej={4*networks*8.91e-16} psej={4*networks*6.6e-08} pdej={4*networks*6.6e-08}
Rpq1 vdd p1 {427.25k*rscale/networks}
Ni0n o0 b0 vss vss nmos_lvt l=21n nfin={networks}
+ asej={networks*8.91e-16} adej={networks*8.91e-16} psej={networks*6.6e-08} pdej={networks*6.6e-08}
Rpu0 vdd o0 {854.5k*rscale/networks}
Nq0n p0 o0 vss vss nmos_lvt l=21n nfin={4*networks}
+ asej={4*networks*8.91e-16} adej={4*networks*8.91e-16} psej={4*networks*6.6e-08} pdej={4*networks*6.6e-08}
Rpq0 vdd p0 {854.5k*rscale/networks}
.ends thrdac_buffers
