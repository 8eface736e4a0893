* channel: the board channel, a stripline with two vias, 16 dB at 8 GHz pad to pad (doc/notes/channel.md)
.subckt channel txp txn rxp rxn
Xp txp rxp channel_line    $ true side
Xn txn rxn channel_line    $ complement side, identical and uncoupled
.ends channel

* One side of the channel, pad to pad; node 0 is the board's reference plane.
.subckt channel_line tx rx
Cpt tx 0 150f              $ pad and ESD at the driver end, fixed (specification)
* via 1: plated through-hole down to the stripline layer, back-drilled (no stub, no stub resonance)
Lv1a tx v1 150p            $ half the barrel inductance
Cv1 v1 0 150f              $ barrel and pad capacitance: a 45 ohm (sqrt(0.3n/0.15p)) capacitive dip
Lv1b v1 n0 150p            $ other half of the barrel
* loss ladder: 16 matched cells, with the line's DC resistance in the middle
* cell 1: dielectric, 25 GHz Debye branch
R1d n1 x1 56.5            $ shunt conductance 1/56.5 it adds above 25 GHz
C1d x1 0 113f             $ permittivity it adds below; 1/(2 pi R C) = 25 GHz
R1e n0 n1 44.2            $ series dual: Z0^2 / 56.5
L1e n0 n1 283p            $ series dual: 113f * Z0^2
* cell 2: skin, 30 GHz branch
R2s n1 n2 23.6            $ series resistance it adds above 30 GHz
L2s n1 n2 125p            $ internal inductance below; R/(2 pi L) = 30 GHz
R2p n2 x2 106             $ shunt dual: Z0^2 / 23.6
C2p x2 0 50f              $ shunt dual: 125p / Z0^2
* cell 3: skin, 3 GHz branch
R3s n2 n3 13.2            $ series resistance it adds above 3 GHz
L3s n2 n3 703p            $ internal inductance below; R/(2 pi L) = 3 GHz
R3p n3 x3 189             $ shunt dual: Z0^2 / 13.2
C3p x3 0 281f             $ shunt dual: 703p / Z0^2
* cell 4: dielectric, 6 GHz Debye branch
R4d n4 x4 177             $ shunt conductance 1/177 it adds above 6 GHz
C4d x4 0 150f             $ permittivity it adds below; 1/(2 pi R C) = 6 GHz
R4e n3 n4 14.1            $ series dual: Z0^2 / 177
L4e n3 n4 375p            $ series dual: 150f * Z0^2
* cell 5: dielectric, 25 GHz Debye branch
R5d n5 x5 56.5            $ shunt conductance 1/56.5 it adds above 25 GHz
C5d x5 0 113f             $ permittivity it adds below; 1/(2 pi R C) = 25 GHz
R5e n4 n5 44.2            $ series dual: Z0^2 / 56.5
L5e n4 n5 283p            $ series dual: 113f * Z0^2
* cell 6: skin, 30 GHz branch
R6s n5 n6 23.6            $ series resistance it adds above 30 GHz
L6s n5 n6 125p            $ internal inductance below; R/(2 pi L) = 30 GHz
R6p n6 x6 106             $ shunt dual: Z0^2 / 23.6
C6p x6 0 50f              $ shunt dual: 125p / Z0^2
* cell 7: dielectric, 25 GHz Debye branch
R7d n7 x7 56.5            $ shunt conductance 1/56.5 it adds above 25 GHz
C7d x7 0 113f             $ permittivity it adds below; 1/(2 pi R C) = 25 GHz
R7e n6 n7 44.2            $ series dual: Z0^2 / 56.5
L7e n6 n7 283p            $ series dual: 113f * Z0^2
* cell 8: the DC resistance of trace and return, series only (its dual would be a DC leak to ground)
R8 n7 n8 7.7              $ R(0) of the line as fitted; 0.64 dB of loss at DC
* cell 9: skin, 0.3 GHz branch
R9s n8 n9 9.15            $ series resistance it adds above 0.3 GHz
L9s n8 n9 4.85n           $ internal inductance below; R/(2 pi L) = 0.3 GHz
R9p n9 x9 273             $ shunt dual: Z0^2 / 9.15
C9p x9 0 1.94p            $ shunt dual: 4.85n / Z0^2
* cell 10: dielectric, 0.8 GHz Debye branch
R10d n10 x10 264          $ shunt conductance 1/264 it adds above 0.8 GHz
C10d x10 0 753f           $ permittivity it adds below; 1/(2 pi R C) = 0.8 GHz
R10e n9 n10 9.47          $ series dual: Z0^2 / 264
L10e n9 n10 1.88n         $ series dual: 753f * Z0^2
* cell 11: skin, 30 GHz branch
R11s n10 n11 23.6         $ series resistance it adds above 30 GHz
L11s n10 n11 125p         $ internal inductance below; R/(2 pi L) = 30 GHz
R11p n11 x11 106          $ shunt dual: Z0^2 / 23.6
C11p x11 0 50f            $ shunt dual: 125p / Z0^2
* cell 12: dielectric, 25 GHz Debye branch
R12d n12 x12 56.5         $ shunt conductance 1/56.5 it adds above 25 GHz
C12d x12 0 113f           $ permittivity it adds below; 1/(2 pi R C) = 25 GHz
R12e n11 n12 44.2         $ series dual: Z0^2 / 56.5
L12e n11 n12 283p         $ series dual: 113f * Z0^2
* cell 13: skin, 3 GHz branch
R13s n12 n13 13.2         $ series resistance it adds above 3 GHz
L13s n12 n13 703p         $ internal inductance below; R/(2 pi L) = 3 GHz
R13p n13 x13 189          $ shunt dual: Z0^2 / 13.2
C13p x13 0 281f           $ shunt dual: 703p / Z0^2
* cell 14: dielectric, 6 GHz Debye branch
R14d n14 x14 177          $ shunt conductance 1/177 it adds above 6 GHz
C14d x14 0 150f           $ permittivity it adds below; 1/(2 pi R C) = 6 GHz
R14e n13 n14 14.1         $ series dual: Z0^2 / 177
L14e n13 n14 375p         $ series dual: 150f * Z0^2
* cell 15: skin, 30 GHz branch
R15s n14 n15 23.6         $ series resistance it adds above 30 GHz
L15s n14 n15 125p         $ internal inductance below; R/(2 pi L) = 30 GHz
R15p n15 x15 106          $ shunt dual: Z0^2 / 23.6
C15p x15 0 50f            $ shunt dual: 125p / Z0^2
* cell 16: dielectric, 25 GHz Debye branch
R16d n16 x16 56.5         $ shunt conductance 1/56.5 it adds above 25 GHz
C16d x16 0 113f           $ permittivity it adds below; 1/(2 pi R C) = 25 GHz
R16e n15 n16 44.2         $ series dual: Z0^2 / 56.5
L16e n15 n16 283p         $ series dual: 113f * Z0^2
* the pure delay, behind the fit
T1 n16 0 t1 0 z0=50 td=0.4n        $ lossless 50 ohm line; 0.4 ns keeps the lane short (0.3 to 1 ns)
* via 2, as via 1
Lv2a t1 v2 150p            $ half the barrel inductance
Cv2 v2 0 150f              $ barrel and pad capacitance
Lv2b v2 rx 150p            $ other half of the barrel
Cpr rx 0 150f              $ pad and ESD at the receiver end, fixed (specification)
.ends channel_line
