* bias: the reference current of the Unaroll receiver, 20 uA into each iref pin (doc/notes/bias.md)
.subckt bias ictle isum0 isum1 isum2 isum3 vdd vss

* core mirror, 1:1
NPm1 pm pm vdd vdd pmos_slvt l=21n nfin=4           $ 2.5 uA/fin, the outputs' density
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07
NPm2 vb pm vdd vdd pmos_slvt l=21n nfin=4
+ asej=3.564e-15 adej=3.564e-15 psej=2.64e-07 pdej=2.64e-07

* Vt-difference cell: Rer carries Vgs(lvt) - Vgs(slvt at half the density), 93 mV at tt
Nrd vb vb vss vss nmos_lvt l=21n nfin=8             $ 1.25 uA/fin
+ asej=7.128e-15 adej=7.128e-15 psej=5.28e-07 pdej=5.28e-07
Nref pm vb er vss nmos_slvt l=21n nfin=16
+ asej=1.426e-14 adej=1.426e-14 psej=1.056e-06 pdej=1.056e-06
Rer er vss {10k*rscale}                             $ 10 uA a branch at tt

* start-up: while vb is at 0, st is high and Nst draws current through the core mirror
Rst vdd st {2Meg*rscale}                            $ 0.35 uA while running
Nsd st vb vss vss nmos_slvt l=21n nfin=2            $ holds st within 4 mV of vss once vb is up
+ asej=1.782e-15 adej=1.782e-15 psej=1.32e-07 pdej=1.32e-07
Nst pm st vss vss nmos_lvt l=21n nfin=1             $ off while running (Vgs under 4 mV)
+ asej=8.91e-16 adej=8.91e-16 psej=6.6e-08 pdej=6.6e-08

* outputs: twice the core, 0.2 V or more of drain-source into the blocks' iref diodes
NPc ictle pm vdd vdd pmos_slvt l=21n nfin=8
+ asej=7.128e-15 adej=7.128e-15 psej=5.28e-07 pdej=5.28e-07
NPs0 isum0 pm vdd vdd pmos_slvt l=21n nfin=8
+ asej=7.128e-15 adej=7.128e-15 psej=5.28e-07 pdej=5.28e-07
NPs1 isum1 pm vdd vdd pmos_slvt l=21n nfin=8
+ asej=7.128e-15 adej=7.128e-15 psej=5.28e-07 pdej=5.28e-07
NPs2 isum2 pm vdd vdd pmos_slvt l=21n nfin=8
+ asej=7.128e-15 adej=7.128e-15 psej=5.28e-07 pdej=5.28e-07
NPs3 isum3 pm vdd vdd pmos_slvt l=21n nfin=8
+ asej=7.128e-15 adej=7.128e-15 psej=5.28e-07 pdej=5.28e-07

* wire load on every net inside
Cw_pm pm vss {0.15f*cscale}
Cw_vb vb vss {0.15f*cscale}
Cw_er er vss {0.15f*cscale}
Cw_st st vss {0.15f*cscale}
.ends bias
