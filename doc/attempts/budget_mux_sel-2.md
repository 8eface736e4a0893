# budget_mux_sel, attempt 2

- What changed: the output driver itself is the clocked latch (clk -> d one stage); a pass-gate 2:1 mux on
  inverted data, so both senses of a sel change start at once; the timed path in slvt; clocked keepers on
  d and db; 36 devices. Driver sizes swept until the last steps gained about 1 ps each.
- Figure: sel -> d 27.1 ps at ss_hot and ss_hot_rlo, 24.6 ps at ss_cold (20.8 at tt, 17.4 at ff_cold);
  clk -> d 11.0 to 11.9 ps at the slow corners.
- Run: `meas_digital.measure` per corner, folders build/dev/digital/final/m_C (doc/notes/digital.md of
  commit 6125df9, table "Results").
- Why it missed: d carries about 2.5 fF (1.1 fF of wire, the next mux's sel, four tap gates, a demux
  input); with a single-rail sel at least two stages drive it, and an FO4 is 10 to 12 ps at ss_cold.
