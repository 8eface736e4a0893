# Sample sign-off run for the datasheet generator

A hand-written sample, not the output of a run: `tests/test_datasheet.py` (in `make test`) runs
`benches/datasheet.py` on it. `unaroll.toml` and `limits.toml` are a small configuration of the same form
as `signoff/` (with the printed row `lane_ctle_code`, which the note under the tables gives at tt and
reports missing at ss_hot), `pending` a pending list (the row `offset` on it, and the fault `h2_sign` by a key with a `*`), and `run/` what `signoff run` leaves in its run folder:
`report.json` (the verdict, and the checks with their items) and `spec/values.csv` (each row's figure at
each point).

The shape of `report.json` is taken from signoff's help text, which names its verdict, figures and
checks with their items; the key names inside it are our reading, to be held against the first real
report. The sample is not consistent on purpose in one place: the row `gain` reads 1.9 at ss_hot against
a minimum of 2 while the report calls it passed, and the datasheet must show signoff's verdict.
