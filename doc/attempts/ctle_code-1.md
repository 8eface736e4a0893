# ctle_code, attempt 1

Row: `ctle_code` (signoff/unaroll.toml, stretch): the CTLE code that the model chooses (the widest trained
eye, `unaroll_model sweep`) at most 5 at every corner, two below the top.

- Before: commit e893491 (Rs 650 ohm, Cu 55 fF, ceiling 1 + gm*Rs/2 = 5.5 at tt). The blocks bench chose
  code 7 at tt and at ss_hot_rlo, and every code's eye width still rose at the top: 0.7497, 0.7583,
  0.7626 at codes 5, 6, 7 at tt; 0.7280, 0.7433, 0.7578 at ss_hot_rlo (run folders
  build/dev/base-blocks-tt and build/dev/base-blocks-ss_hot_rlo).
- What changed: Rs 1430 ohm (ceiling 10.9 at tt), Cu 43 fF with switches of 40 fins per Cu, grounded as
  before; nothing else.
- Figures (`python3 benches/unaroll.py blocks --corner C --dir build/dev/a1-blocks-C`, netlist of commit
  e893491 with these values, not committed):

| corner | code | peaking at code 7 (dB) | DC gain (dB) | eye width at codes 0..7 (UI) | eye_inner at the code (mV) |
|---|---|---|---|---|---|
| tt | 4 | 14.53 | -7.27 | 0.498 0.658 0.720 0.750 0.755 0.752 0.745 0.737 | 208.6 |
| ss_hot_rlo | 7 | 11.54 | -7.06 | 0.479 0.614 0.690 0.738 0.753 0.768 0.769 0.770 | 192.6 |

- Why it missed: at ss_hot_rlo (low R, hot) the fitted zero sits 23 % higher than at tt and the ceiling
  is lower, so the eye width still rose through code 7. The other corners were not run.
