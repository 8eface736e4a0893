* term (behavioural twin): same ports as spice/term.sp; the divider written as its Thevenin equivalent.
*
*   vcm = 5/7 * vdd  behind  4k || 10k = 2.857 kohm,  decoupled by 1 pF;  padp, padn -- 50 ohm -- vcm
*
* The block has no transistors, so this twin is exact at DC and in small signal; it draws no current from
* vdd (the B-source is its own supply), so the divider's 50 uA is missing from a twin lane's energy.
.subckt term padp padn vcm vdd vss
Rtp padp vcm {50*rscale}
Rtn padn vcm {50*rscale}
Bth th vss v = 5/7*v(vdd, vss)
Rth th vcm {2.857k*rscale}
Cdec vcm vss {1p*cscale}
Cw_padp padp vss {0.15f*cscale}
Cw_padn padn vss {0.15f*cscale}
Cw_vcm vcm vss {0.15f*cscale}
.ends term
