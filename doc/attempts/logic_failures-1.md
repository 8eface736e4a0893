# logic_failures, attempt 1

Row: `logic_failures` (signoff/unaroll.toml), the logic bench's failed checks: at most 0.

- What it was: the logic bench's references ("what the pulse asks for": the model's `find_centre` and
  `isi_eye_mv`) taken on the lane's equations with compression and kickback, h1 = G (f(c0 + h_1) -
  f(c0 - h_1))/2 and each tap where its loop balances on both levels (`asked_codes`, model/src/eye.cpp);
  and the compression bench reading the lane's own signal at its sampling instants in place of a DC sweep
  (benches/meas_model.py), the fit files at tt, ss_cold and ss_hot remade by the blocks bench. No
  tolerance changed.
- Figure: failures = 0, scenarios = 14 (`make logic-bench` on commit a1b0f07; before it, 2 failed checks
  on the files of commit 5bfc4ab: training_tt h1 10 against 18, cold_to_hot h1 15 against 30). The
  planted `tests/cases/logic_h2_sign.patch` on a copy of commit d87e116: failures = 7.
- Runs: build/so/blocks-tt (commit 02515ad), build/so/blocks-ss_cold and build/so/blocks-ss_hot (commit
  ceb56e3), each `signoff sim signoff/unaroll.toml blocks --corner C`; outputs in build/dev/logic_final.txt
  and build/dev/logic_fault_h2.txt.
- Source: doc/design-notes.md, Model, item 9; doc/training.md, the logic bench.
