# Bias block

The bias block `spice/bias.sp` makes the receiver's only reference current and pushes 20 uA into the
iref pin of the CTLE and of each of the four summers. It is a leaf block of 11 transistors and two
resistors, instantiated once in `spice/rx.sp`. Its behavioural twin `spice/behav/bias.sp` has the same
ports and gives an ideal 20 uA on each output.

## Design

The core is a Vt-difference cell. A 1:1 PMOS mirror (NPm1, NPm2, 4 fins slvt each) forces equal
currents into an lvt diode (Nrd, 8 fins) and an slvt device at half its density (Nref, 16 fins) with
Rer = 10 kohm under its source. The loop settles where Rer carries the difference of the two
gate-source voltages, 93 mV at tt and 88 to 102 mV over the corners, so each branch carries about
10 uA. The five outputs are 8-fin copies of the PMOS mirror, twice the core.

We chose this cell for three reasons. It uses only the kit's devices and an on-die resistor. It is the
same cell as the summer's own reference, whose behaviour over the corners we already knew. And its
current goes as 1/R, like every current that the blocks derive from it.

The cell has a second stable state with no current. The start-up keeps the operating point out of it.
While vb sits at 0, Nsd is off, Rst (2 Mohm) pulls st to vdd, and Nst draws current out of pm, which
starts both branches. Once vb is up, Nsd holds st within 4 mV of vss and Nst is off. The start-up costs
0.35 uA through Rst.

Every output drives an NMOS diode inside its block: 4 fins rvt in the CTLE (the pin at about 0.4 V),
4 fins slvt in each summer (about 0.3 V). The output devices therefore keep 0.2 V or more of
drain-source at 0.665 V. Neither block needs an accurate current: both use it for the tail of a
common-mode servo, whose loop sets the block's own currents.

Mismatch of the CTLE's leg: NPc (8 fins slvt) against the core's 4-fin diode has 7.3 mV of threshold
sigma. At ss_cold one sigma of it moves the CTLE's servo tail drain by 3.0 mV and the CTLE's output common
mode by 0.13 mV; the CTLE's servo amplifier sets that common mode's spread (doc/notes/ctle.md, Mismatch of
the servo and its reference).

## Ports

| port | direction | level | to |
|---|---|---|---|
| `ictle` | current out, 20 uA nominal | the CTLE's iref diode, about 0.4 V | CTLE `iref` |
| `isum0` .. `isum3` | current out, 20 uA nominal | each summer's iref diode, about 0.3 V | slice k's `iref` (its summer) |
| `vdd`, `vss` | supply | | |

The iref nets run across the slices and carry 1 fF*cscale of wire each in `spice/rx.sp`.

## Results

Figures are from the schematic: the operating point of `benches/ctle_ac.sp`, where the bias block feeds
the CTLE and four summers as built through ammeters, in the blocks bench (`signoff sim
signoff/unaroll.toml blocks --corner C` on commit 14cb794, run folders build/dev/front/so/C). The four
summers' currents are equal to the digits shown, so one column stands for them.

| figure | tt | ss_hot | ss_hot_rlo | ss_cold | ff_cold |
|---|---|---|---|---|---|
| bias_ictle_ua | 19.15 | 17.14 | 24.57 | 14.66 | 16.59 |
| bias_isum0_ua | 20.54 | 18.41 | 26.92 | 15.71 | 18 |
| ctle_servo_vds_v | 0.2141 | 0.2139 | 0.203 | 0.1737 | 0.2415 |
| summer_servo_vds_v | 0.3389 | 0.3391 | 0.3252 | 0.2969 | 0.3675 |
| ctle_cm_v | 0.4999 | 0.4741 | 0.4769 | 0.4773 | 0.522 |
| summer_cm_err_mv | 0.101 | 0.483 | 0.144 | 0.004 | 0.118 |

The CTLE's output sits lower than the summers' because its rvt diode holds its pin about 0.12 V
higher, where the output device's drain-source voltage is smaller. The spread is mostly rscale: the
current goes as 1/R, and the cell's voltage moves from 88 to 102 mV with temperature.

Power-up (dev deck `build/dev/front/bias/b1-C/b2.sp`, the block alone into five diodes, vdd ramped from
0 in 1 ns, transient from zero): the outputs reach their final current within 1 ns of the ramp's end at
all five corners. The whole front end (bias, term, CTLE and four summers, dev deck
`build/dev/front/step/pu.sp`) has both common modes at their final values by 5 ns at tt and ff_cold
and by 10 ns at ss_cold.

Cost in the lane: 11 devices, all static. Supply current of the block with its outputs: 121 uA at tt
(85 uW); 93 to 159 uA over the corners (dev deck `build/dev/front/bias/b1-C/b1.sp`).
