* summer (behavioural twin of spice/summer.sp, same ports), fitted at tt (0.70 V, 25 C, R x1, C x1).
*
*   outp - outn = A*(inp - inn) - t2*D2 - t3*D3
*   t = (1 - 2*sign) * (16*b4 + 8*b3 + 4*b2 + 2*b1 + b0) * LSB,   D = tanh((d - db)/0.05 V)
*
* A differential Norton stage: the current (A*vid - t2*D2 - t3*D3)/Rout, split +-1/2 into the two
* outputs, each with Rout to the output common mode (5/7 vdd, as the block's servo holds it) and the
* block's own capacitance; the loads outside add to it, so the pole moves with the load as the block's
* does. Figures from the block's benches at tt (meas_summer.py, doc/notes/summer.md):
*   A       1.075      summer_gain
*   LSB     1.404 mV   summer_h2_fs_mv / 31 (43.5 mV at code 31)
*   Rout    1.016 kohm differential output resistance / 2 (AC, 100 MHz, unloaded, taps at code 0)
*   Cout    2.0 fF     with summer 0's load, the block's pole (summer_pole_ghz, benches/summer_ac.sp)
*   Cin     1.29 fF    summer_cin_ff, to vss on each input
*   Cd      0.2 fF     the 4-fin tap gates on each decision input
*   Idd     0.498 mA   summer_ma less iref
*   iref    0.28 V     the servo's iref diode holds the pin there at 20 uA
* Not modelled: the gain's compression at large inputs (summer_lin250 = 0.92 to 0.95 at +-250 mV), its
* input common-mode dependence (1.18 at 0.45 V, 1.03 at 0.55 V, tt), the DAC's compression at high
* codes (steps 1.49 to 1.32 mV from code 0 to 31 at tt), the tap step's own shape (the decision edges and
* the tap pairs' common source), the corners, and the bias and servo settling after power-up.
.subckt summer inp inn outp outn d2 d2b d3 d3b h2s h2_4 h2_3 h2_2 h2_1 h2_0
+ h3s h3_4 h3_3 h3_2 h3_1 h3_0 iref vdd vss

* tap weights in volts from the code bits (a bit is 1 above vdd/2)
Bt2 t2 vss v = (1 - 2*u(v(h2s,vss) - v(vdd,vss)/2)) * 1.404m * (16*u(v(h2_4,vss) - v(vdd,vss)/2)
+ + 8*u(v(h2_3,vss) - v(vdd,vss)/2) + 4*u(v(h2_2,vss) - v(vdd,vss)/2) + 2*u(v(h2_1,vss) - v(vdd,vss)/2)
+ + u(v(h2_0,vss) - v(vdd,vss)/2))
Bt3 t3 vss v = (1 - 2*u(v(h3s,vss) - v(vdd,vss)/2)) * 1.404m * (16*u(v(h3_4,vss) - v(vdd,vss)/2)
+ + 8*u(v(h3_3,vss) - v(vdd,vss)/2) + 4*u(v(h3_2,vss) - v(vdd,vss)/2) + 2*u(v(h3_1,vss) - v(vdd,vss)/2)
+ + u(v(h3_0,vss) - v(vdd,vss)/2))

* the stage: differential current into the outputs, Rout to the common mode, own capacitance
Bop vss outp i = (1.075*v(inp,inn) - v(t2,vss)*tanh(v(d2,d2b)/0.05) - v(t3,vss)*tanh(v(d3,d3b)/0.05))/1016/2
Bon vss outn i = -(1.075*v(inp,inn) - v(t2,vss)*tanh(v(d2,d2b)/0.05) - v(t3,vss)*tanh(v(d3,d3b)/0.05))/1016/2
Bcm cm vss v = v(vdd,vss)*5/7
Rop cm outp 1016
Ron cm outn 1016
Cop outp vss 2.0f
Con outn vss 2.0f

* input and decision loads
Cip inp vss 1.29f
Cin inn vss 1.29f
Cd2 d2 vss 0.2f
Cd2b d2b vss 0.2f
Cd3 d3 vss 0.2f
Cd3b d3b vss 0.2f

* supply: the block's current at tt; iref sunk at its diode's 0.28 V
Bdd vdd vss i = 0.498m
Rir iref vss 14k
* the servo tail's drain, 0.16 V under the output common mode, for the benches' headroom figure
Bot ot vss v = v(vdd, vss)*5/7 - 0.161
.ends summer
