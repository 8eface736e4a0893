# ctle_code, attempt 4

- What changed from attempt 2: Rs 1900 ohm (ceiling 14.3 at tt), Cu 38 fF (the zero at 0.63 GHz at code
  7), one floating switch per capacitor pair, 18 fins per Cu. Commit 30fc87c.
- Codes: 3, 3, 5, 3 and 3 at tt, ss_hot, ss_hot_rlo, ss_cold and ff_cold: the row is met at every corner
  (`python3 benches/unaroll.py blocks --corner C --dir build/dev/final/blocks-C`, 2.0 to 2.1 CPU-min a
  corner). Each corner's figures and eyes at every code: doc/notes/ctle.md, Results.
- The lane (`python3 benches/unaroll.py lane --corner C --dir build/dev/final/lane-C`, same commit, about
  10 CPU-min each) trains on its own fit file; it took code 4 at tt, where the blocks bench chose 3, and
  made no bit error at any corner:

| corner | code | lane eye_inner (mV) | model_err_pct | eye_worst_mv | before: eye_inner, model_err_pct (CI run of d5010be) |
|---|---|---|---|---|---|
| tt | 4 | 197.9 | 0.98 | 206.5 | 321.9, 1.94 |
| ss_hot | 3 | 192.2 | 0.76 | 196.9 | 288.1, 1.69 |
| ss_hot_rlo | 5 | 166.4 | 1.97 | 164.9 | 226.4, 3.39 |
| ss_cold | 3 | 235.9 | 2.21 | 232.7 | 343.9, 6.22 |
| ff_cold | 3 | 196.3 | 5.88 | 211.0 | 335.0, 6.79 |

  ss_cold and ff_cold from `signoff sim signoff/unaroll.toml lane --corner ss_cold,ff_cold -j 2 --out
  build/so/lane` (run folders build/so/lane/spec/lane/C; the wire-load runs it added at those corners
  were stopped).
- Every row of the blocks bench is met at every corner, ctle_code included (`signoff sim
  signoff/unaroll.toml blocks --corner tt,ss_hot,ss_hot_rlo,ss_cold,ff_cold -j 2 --out build/so/blocks`
  on commit 30fc87c; its verdicts in build/so-blocks.log, its folder since reused).
- The calibration bench then stalled at ss_hot_rlo (doc/notes/ctle.md, failure 13). Before its cause was
  found, the same sizes with a grounded switch a side (commit 2744262) chose 3, 3, 5, 3 and 2, with code 5
  at ss_hot_rlo only 0.0003 UI above code 6 (0.7560 against 0.7557 UI; every blocks row met, `signoff
  sim ... blocks`, folder build/so/blocks-m1g), and stalled the calibration bench as well. With Gear
  integration in that bench, the floating switches came back (commit c7c9cee, the devices of 30fc87c):
  calibration residual 0.017 to 1.70 mV over the corners (doc/notes/ctle.md, Results).
- Margins: at ss_hot_rlo code 5's eye width is 0.0028 UI above code 6's; at ss_cold the compression
  part's worst row at code 7 is 1.296 times its linear sample, where the bench refuses 1.3 (attempt 2).
