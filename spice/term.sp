* term: on-die 50 ohm termination of the Unaroll receiver pads (doc/notes/ctle.md)
.subckt term padp padn vcm vdd vss
Rtp padp vcm {50*rscale}               $ 100 ohm differential against the channel's 2 x 50 ohm
Rtn padn vcm {50*rscale}
* divider: 5/7 vdd by a ratio of two like resistors, so vcm holds over rscale; 50 uA (35 uW), and its
* 2.9 kohm Thevenin resistance made no higher than the power allows
Rdt vdd vcm {4k*rscale}
Rdb vcm vss {10k*rscale}
Cdec vcm vss {1p*cscale}               $ against 25 ohm: the pads' common-mode pole at 6.4 GHz

* wire load on every net inside
Cw_padp padp vss {0.15f*cscale}
Cw_padn padn vss {0.15f*cscale}
Cw_vcm vcm vss {0.15f*cscale}
.ends term
