# budget_mux_sel, attempt 1

Row: `budget_mux_sel` (signoff/unaroll.toml), the mux's budget: sel to d at most 20 ps at the slow
corners (ss_hot, ss_hot_rlo, ss_cold).

- What it was: the first mux structure: an AOI22 mux, a pass-gate latch, an inverter driver, and db two
  stages further; all lvt.
- Figure: sel -> d 43 ps, sel -> db 53 ps, clk -> d 33 ps at ss_cold (the mux bench's first version, with
  lighter tap loads than now). No run folder of it was kept.
- Why it missed: five stages between sel and d.
- Source: doc/notes/digital.md of commit 6125df9, failure 1.
