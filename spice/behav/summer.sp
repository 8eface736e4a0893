* summer (behavioural twin of spice/summer.sp, same ports), fitted at tt (0.70 V, 25 C, R x1, C x1).
*
*   outp - outn = A*(inp - inn) - t2*D2 - t3*D3
*   t = (1 - 2*sign) * (16*b4 + 8*b3 + 4*b2 + 2*b1 + b0) * LSB,   D = tanh((d - db)/0.05 V)
*
* A differential Norton stage: the current (A*vid - t2*D2 - t3*D3)/Rout, split +-1/2 into the two
* outputs, each with Rout to the output common mode (5/7 vdd, as the block's servo holds it) and the
* block's own capacitance; the loads outside add to it, so the pole moves with the load as the block's
* does. Figures from the block's benches at tt (meas_summer.py, doc/notes/summer.md):
*   A       1.071      summer_gain
*   LSB     1.499 mV   summer_h2_fs_mv / 31 (46.46 mV at code 31)
*   Rout    1.260 kohm differential output resistance / 2 (AC, 100 MHz, unloaded, taps at code 0;
*                      1.213 kohm with one tap at full code)
*   Cout    2.0 fF     puts the pole with summer 0's load at 26.7 GHz (block 26.3, benches/summer_ac.sp);
*                      with two StrongARMs the twin gives 39 GHz (block 43), 8 GHz over DC -0.37 dB
*                      (block -0.61), and a tap settles in 16.3 ps (block 12.3): the twin is the slower
*   Cin     0.92 fF    summer_cin_ff, to vss on each input
*   Cd      0.24 fF    charge drawn by d2 over a full-swing edge (tap at full code), on each decision input
*   Idd     0.418 mA   summer_ma less iref
*   iref    0.51 V     the servo's PMOS pair holds the pin there at 20 uA
* Not modelled: the gain's compression at large inputs (summer_lin250 = 0.92 to 0.95 at +-250 mV), its
* input common-mode dependence (1.21 at 0.45 V, 1.01 at 0.55 V, tt), the DAC's compression at high
* codes (steps 1.58 to 1.42 mV from code 0 to 31 at tt), the 4 % loss of tap weight with both taps at
* full code (tap bench: 88.8 mV against the twin's 92.9), the corners, and the bias and servo settling
* after power-up.
.subckt summer inp inn outp outn d2 d2b d3 d3b h2s h2_4 h2_3 h2_2 h2_1 h2_0
+ h3s h3_4 h3_3 h3_2 h3_1 h3_0 iref vdd vss

* tap weights in volts from the code bits (a bit is 1 above vdd/2)
Bt2 t2 vss v = (1 - 2*u(v(h2s,vss) - v(vdd,vss)/2)) * 1.499m * (16*u(v(h2_4,vss) - v(vdd,vss)/2)
+ + 8*u(v(h2_3,vss) - v(vdd,vss)/2) + 4*u(v(h2_2,vss) - v(vdd,vss)/2) + 2*u(v(h2_1,vss) - v(vdd,vss)/2)
+ + u(v(h2_0,vss) - v(vdd,vss)/2))
Bt3 t3 vss v = (1 - 2*u(v(h3s,vss) - v(vdd,vss)/2)) * 1.499m * (16*u(v(h3_4,vss) - v(vdd,vss)/2)
+ + 8*u(v(h3_3,vss) - v(vdd,vss)/2) + 4*u(v(h3_2,vss) - v(vdd,vss)/2) + 2*u(v(h3_1,vss) - v(vdd,vss)/2)
+ + u(v(h3_0,vss) - v(vdd,vss)/2))

* the stage: differential current into the outputs, Rout to the common mode, own capacitance
Bop vss outp i = (1.071*v(inp,inn) - v(t2,vss)*tanh(v(d2,d2b)/0.05) - v(t3,vss)*tanh(v(d3,d3b)/0.05))/1260/2
Bon vss outn i = -(1.071*v(inp,inn) - v(t2,vss)*tanh(v(d2,d2b)/0.05) - v(t3,vss)*tanh(v(d3,d3b)/0.05))/1260/2
Bcm cm vss v = v(vdd,vss)*5/7
Rop cm outp 1260
Ron cm outn 1260
Cop outp vss 2.0f
Con outn vss 2.0f

* input and decision loads
Cip inp vss 0.92f
Cin inn vss 0.92f
Cd2 d2 vss 0.24f
Cd2b d2b vss 0.24f
Cd3 d3 vss 0.24f
Cd3b d3b vss 0.24f

* supply: the block's current at tt; iref sunk at the servo's 0.51 V
Bdd vdd vss i = 0.418m
Rir iref vss 25.5k
.ends summer
