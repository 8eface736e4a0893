# Channel and bench driver: design notes

Block: the board channel (`spice/channel.sp`), the bench driver (`benches/driver.sp`), the patterns and
their sources (`benches/prbs.py`), the channel's benches (`benches/channel_ac.sp`,
`benches/channel_pulse.sp`), its measurement (`benches/meas_channel.py`) and plots
(`benches/plot_channel.py`, `doc/plots/channel_loss.png`, `doc/plots/channel_pulse.png`).

## Design

Per side (the two sides are identical and not coupled, so the differential loss equals the single-ended
loss): pad+ESD 150 fF | via | loss ladder | T line 0.4 ns | via | pad+ESD 150 fF.

- Line loss `alpha(f) = R(f)/(2 Z0) + G(f) Z0/2`, Z0 = 50 ohm: conductor `R = sqrt(Rdc^2 + Rs^2 f)`
  (skin, ~sqrt f, 7.3 dB at 8 GHz), dielectric `G = G8 f/8 GHz` (constant tan d, ~f, 8.4 dB at 8 GHz);
  pads, vias and their reflections add 0.3 dB at 8 GHz.
- With the delay taken out: for a low-loss line `gamma = j w sqrt(LC) + Zi/(2 Z0) + Yd Z0/2`. The pure
  delay goes to a lossless `T` line (z0=50, td=0.4n, ngspice's default breakpoint control) behind the
  fit; with rel=10 the lane's transient stopped at a crossed corner (doc/design-notes.md, Channel, item
  6). The ladder carries the loss and the dispersion that goes with it (skin internal inductance, Debye
  permittivity), so it stays causal.
- Every ladder cell is matched: shunt admittance = series impedance / Z0^2 (the dual of a series R||L is
  a shunt R-C with R' = Z0^2/R, C' = L/Z0^2). Such a cell has image impedance Z0 and passes exp(-z/Z0) to
  second order. Skin cells have a series R||L and its shunt dual. Dielectric cells have a shunt Debye
  R-C and its series dual. One more cell is the fitted DC resistance, 7.7 ohm, in series only: a shunt
  dual would leak DC to ground and pull down the receiver's vcm.
- Fit (least squares, fixed corners, 10 MHz to 25 GHz): the skin branches (0.3, 3 and 30 GHz) give R/2
  within 0.4 dB of loss. The Debye branches (0.8, 6 and 25 GHz) give G/2 within 0.8 dB, flat above
  25 GHz. Both are scaled by 0.99 of a 7.5/8.5 dB split so that the whole channel loses 16.0 dB at 8 GHz.
  Large branches are cut into equal cells (30 GHz skin into 4, 3 GHz into 2, 25 GHz Debye into 5,
  6 GHz into 2) and the cells are interleaved. Below 20 GHz no cell has |z|/Z0 above 0.55, and the
  ladder alone reflects less than -21 dB up to 16 GHz.
- Via: 0.3 nH barrel (split around) and 0.15 pF, a 45 ohm capacitive dip. It is back-drilled, so there
  is no stub resonance.
- Delay: about 0.47 ns pad to pad (the pulse's peak after the bit's centre at the source), kept short
  on purpose, because every nanosecond of channel costs lane simulation time.
- Size: 37 nodes and 70 elements per side, 74 nodes in all, plus the two T lines.
- Driver: 50 ohm per side, then 100 nF (corner 16 kHz; 0.4 % droop over 40 ns). Fixed values.
- Sources (`prbs.py`): a source of "+-0.4 V open circuit differential" would not be right. Into 50 ohm per side
  the load gets half of the open-circuit voltage. For 0.8 Vppd at the load (+-0.4 V differential, +-0.2 V
  per side), each side must swing +-0.4 V open circuit, which is +-0.8 V differential open circuit
  (`AMP_OC_SIDE = 0.4`). A check confirms it: 0.79999 Vppd into 50 ohm per side and 16.0 ps from 10 to
  90 % (scratch deck, build/dev/channel/drvcheck).
- Edges are tanh steps, 16 ps from 10 to 90 %, centred on each bit boundary (until commit fa25d41 they
  were linear ramps of 20 ps from 0 to 100 %, the same 16 ps from 10 to 90 %). Each bit is exactly one UI
  wide at its 50 % points. srcn = -srcp, so the sources carry no common mode. The sources are B sources
  of time: a PWL corner is a simulator breakpoint (doc/design-notes.md, Lane and benches, item 27).
- Idle is 0 V on both sides. Every source starts at idle, so the operating point puts no data offset on
  the coupling capacitors (their time constant is 10 us).
- Seeds: `SEED_PRBS7_LANE = 0b1011101`, `SEED_PRBS31_CAL`, `SEED_PRBS31_LANE`. A seed is the first bits
  sent, MSB first. Recurrences: `s[n] = s[n-7] ^ s[n-6]` and `s[n] = s[n-31] ^ s[n-28]`. PRBS31 is not
  inverted (ITU-T O.150 inverts it; the checker must use this same recurrence).
- Launch: a bit's launch time is its centre at the source, `t_first + (i + 0.5) UI`
  (`prbs.bit_centre_ps`). `channel_delay_ps` is the pad pulse's peak after that time.

## Results (the channel has no spread: identical at all five corners)

| figure | value | limit |
|---|---|---|
| channel_loss_db (8 GHz, pad to pad, 50 ohm ports) | 16.045 dB | 15.5 to 16.5 |
| loss at 4 / 16 GHz | 9.61 / 29.78 dB | (printed) |
| channel_pulse_err_pct (worst sample, 0 to 20 ns, share of peak) | 0.0053 % (at 585 ps); 0.0063 % (at 586.5 ps) with tanh edges | <= 5 |
| channel_h1_ratio | 0.503 | (printed) |
| channel_delay_ps (pad peak after launch) | 470.1 ps | (printed) |
| pad pulse, one symbol of 0.8 Vppd: h-1 / cursor / h1 / h2 / h3 | 20.8 / 145.4 / 73.2 / 35.5 / 20.4 mV; with tanh edges 21.4 / 144.9 / 73.2 / 35.5 / 20.4 mV | |
| tail beyond h3, sum of abs(h4..h290) | 76 mV (h4 13.4, h5 9.7, h6 7.5, h7 6.1 mV) | |
| DC loss | 0.64 dB | |

Commands (run from /work/main):
- `python3 benches/unaroll.py deck benches/channel_ac.sp --corner tt --dir build/dev/channel/ac`
  printed `channel_loss_db = 16.0451`, `channel_loss_4g_db = 9.61424`, `channel_loss_16g_db = 29.7762`.
- `python3 -c "import sys; sys.path.insert(0,'benches'); import spicerun as sr, meas_channel as mc;
  print(mc.measure(sr.Corner('tt'), 'build/dev/channel/meas'))"` gave the table's figures. The same
  call at ss_hot, ss_hot_rlo, ss_cold and ff_cold (folders build/dev/channel/meas_CORNER) gave the same
  figures to all printed digits. The figures with tanh edges are from the blocks bench at tt
  (`python3 benches/unaroll.py blocks --corner tt --dir build/dev/blocks-tt`, branch merge, commit
  d9735d3), and the CI run of commit d5010be gave the same at every corner.
- `python3 benches/plot_channel.py` (it reruns both decks at tt in build/dev/channel/plot) made
  doc/plots/channel_loss.png and doc/plots/channel_pulse.png (800 x 500 px).
- `python3 benches/prbs.py check`: 8 passed, 0 failed.

What these runs cover, and what they do not:
- Time step. The deck steps at most 0.5 ps. Scratch variants of the pulse deck at a 1 ps and a 2 ps
  maximum step gave 0.019 % and 0.070 %. The lane's 1 ps step therefore changes the pulse by less than
  0.02 % of its peak.
- Does the check react to faults? Its figure moves when the reference is wrong: the FFT pulse shifted by
  1 ps gives 1.84 %, a 25 ps edge in the FFT 0.74 %, a 0 ps edge 1.35 %, and the DC bin set to zero
  0.40 %. The agreement is therefore not an artefact of the comparison.
- Independent model. An ABCD-matrix model of the netlist, in Python (scratch,
  build/dev/channel/design), agrees with the ngspice AC run within 0.02 dB from DC to 200 GHz.
- Signoff's form. Signoff's own reader (`signoff.cells.read_spice`) re-emitted spice/channel.sp. The
  re-emitted netlist gave the same `channel_loss_db`, which shows that the inner subckt `channel_line`
  and the `T` line survive signoff's form.
- Not done: there is no test for these files in tests/ (not in this block's file list); the fit
  script is not committed (scratch, build/dev/channel/design/fit3.py with gen.py/emit.py); the lane
  was not run; nothing here was run under `signoff run`.

## Failures (what failed, its cause, its fix)

1. **First ladder: physical RLGC sections with the delay taken out (6 to 8 LC sections of 50 to 100 ps in
   all, series skin branches, shunt Debye branches).** The loss fell off a cliff above 12 GHz (48 dB at
   20 GHz against about 33 dB wanted), and S11 rose to -2.6 to -3.6 dB at 16 GHz. Cause: with the delay taken
   out, L and C are small, so R and G dominate them. The 8 to 12 ps sections also cut off at 1/(pi tau)
   = 25 GHz, and at high f the large shunt G is a near short. Fix: the ladder keeps no line L or C at
   all (the T line has the delay), and every cell is matched.
2. **Loss-only ladder with skin loss in series only and dielectric loss in shunt only.** The loss was
   smooth in trend, but a 1 GHz-period ripple grew from about 5 GHz to about +-2 dB at 20 to 25 GHz. Cause: such a ladder has a
   port impedance of about sqrt(R/G), which goes as f^-1/4 (84 ohm at 1 GHz, 36 ohm at 30 GHz). Across
   the 0.5 ns T line it formed a cavity with the receiver's pad and via. Fix: matched cells (each
   branch with its Z0^2 dual). The loss is still split by its physical shape: skin cells carry R/(2 Z0)
   and dielectric cells carry G Z0/2.
3. **Matched cells, but few of them (2 skin + 2 dielectric, each holding all three branches).** The
   ladder alone had S11 -12.5 dB at 8 GHz (a dielectric cell alone: -7.9 dB). Cause: below their corners the Debye branches are about 1 pF of
   dispersion capacitance (and their duals the matching inductance), so each cell acted as a lumped LC
   section cut off near 19 GHz. Fix: one branch per cell, with the large branches cut into equal cells
   (16 cells). The ladder alone is now below -21 dB to 16 GHz, and the loss has no cutoff.
4. **First via (0.2 pF, 0.25 nH).** Together with the 150 fF pad, S11 was -8.5 dB at 8 GHz (with
   ladder 3). With the final ladder it would still be -11.2 dB. Cause: a 35 ohm discontinuity right at
   the pad. Fix: 0.15 pF and 0.3 nH (45 ohm). S11 at 8 GHz is now -13.8 dB, and the specified pad alone
   gives -15.8 dB.

## Interfaces to other blocks

- Lane sampling phase: a bit's centre at the pad = its launch (centre at the source) + 470 ps. For
  `unaroll_meas`, use `t_launch_first_ps = t_first + 31.25` and `pad_delay_ps = 470.1`.
- prbs.py API: `prbs7(n, seed)`, `prbs31(n, seed)`, `source_lines(bits, t_first_ps)` (two B sources
  `bsrcp`/`bsrcn` on `srcp`/`srcn`), `wave(levels, t_first_ps, t_ps)` (the same waveform sampled), `pulse_lines(t_first_ps)`, `idle_lines()`,
  `bit_centre_ps(i, t_first_ps)`. Decks instantiate `Xd srcp srcn txp txn driver` (from levels.spice)
  and `Xc txp txn padp padn channel`.
- DC: the channel is a series DC path (7.7 ohm plus the vias and the T line) with no shunt DC path. The
  pads' DC level is whatever the receiver's termination sets, and the channel does not load vcm. A
  bench must terminate the pads (or otherwise give them DC) or ngspice will find floating nodes behind
  the coupling capacitors.
- Eye planning: the pad pulse has a long low-frequency tail (sum of |h4...| = 76 mV at the pad, against
  a 145 mV cursor), the unavoidable partner of 16 dB at 8 GHz with only 0.64 dB at DC. Taps 2 and 3
  cannot reach it; the CTLE's low-frequency flattening must.
