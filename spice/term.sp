* term: on-die 50 ohm termination of the Unaroll receiver pads.
*
*  padp --Rtp 50-- vcm --Rtn 50-- padn        100 ohm differential, matched to the channel's 2 x 50 ohm
*                   |
*       vdd --Rdt-- + --Rdb-- vss             divider holds vcm at 5/7 vdd (0.50 V at 0.70 V)
*                   |
*                  Cdec -- vss                centre tap decoupled: an AC ground for the pads' common mode
*
* vcm is the CTLE's input common mode: the channel is AC coupled (100 nF at the driver), so the pads
* sit at vcm, and the CTLE's gates (or, in calibration, its gate ties) see vcm. The divider ratio is set
* by two resistors of the same kind, so it holds over rscale; vcm moves only with vdd (0.475 to 0.525 V).
* No DC current leaves vcm (the CTLE loads it with gates and off switches only).
*
* Ports: padp padn (pads, from the channel), vcm (centre tap, to the CTLE), vdd vss.
.subckt term padp padn vcm vdd vss
* termination: 50 ohm per side to the centre tap; spread with rscale like every on-die resistor
Rtp padp vcm {50*rscale}
Rtn padn vcm {50*rscale}
* divider: 10k / (4k + 10k) = 5/7 of vdd; 14k draws 50 uA (35 uW), small beside the CTLE's 0.8 mW; its
* 2.9k Thevenin resistance is what holds vcm, so it is made no lower than the power allows
Rdt vdd vcm {4k*rscale}
Rdb vcm vss {10k*rscale}
* decoupling: 1 pF against the 25 ohm of the two terminations in parallel puts the pads' common-mode
* pole at 6.4 GHz, and with the divider's 2.9k (2.9 ns) it holds vcm through the pads' common-mode steps
Cdec vcm vss {1p*cscale}
* wire load on every net inside
Cw_padp padp vss {0.15f*cscale}
Cw_padn padn vss {0.15f*cscale}
Cw_vcm vcm vss {0.15f*cscale}
.ends term
