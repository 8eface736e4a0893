# budget_mux_sel, attempt 3

- What changed: the mux was reworked to 26 devices (aimed at the lane's simulation cost, not at this row):
  unclocked 1-fin lvt keeper, force select as a static pass gate; the timed path kept in slvt.
- Figure: sel -> d 26.3 ps at ss_hot and ss_hot_rlo, 23.8 ps at ss_cold (20.4 at tt, 17.3 at ff_cold);
  clk -> d 9.5 ps at ss_hot (row budget_mux_latch met).
- Run: doc/notes/digital.md, table "pair_wire = 1", folders build/dev/digital/r3/C; the blocks bench at tt
  gave the same 20.37 ps (a dev run of the blocks bench at tt).
- With the mux bench's tap loads corrected to the summer's 5-fin gates (they were 4-fin), the same
  netlist gives 26.58 ps at ss_hot and ss_hot_rlo and 24.01 ps at ss_cold (sign-off run of `.ci/run` on
  commit 9fe98fb, blocks bench).
- Best figure of the three: attempt 3, 26.6 ps at ss_hot with the corrected loads. The row stays unmet in
  signoff/pending.
- Not tried: a selb port (the previous slice's db) would take the sb inverter, about 5 ps at ss_cold by
  estimate, off the path; it changes slice.sp, rx.sp and the wire check. The tap-2 loop that this budget
  serves has room: the lane's `tap2_loop_ps` at tt is 45.3 ps against 2 UI = 125 ps
  (a dev lane at tt on the blocks of commit 2698153).
