# held_nets, attempt 2

- What changed: the mux-latch's keeper at pmos 5 fins, nmos 3 (from 3+3; spice/mux.sp). With 3+3 the
  worst move was d2 held high, on the pmos; the nmos fights d's rise, which is clk -> d's timed edge
  (clk -> d 9.42 ps at ss_hot with 5+3, 9.76 with 4+4, against 10).
- Figure: held_sag_mv 59.0 mV at tt, 53.8 at ss_hot, 53.8 at ss_hot_rlo, 53.1 at ss_cold, 62.3 at
  ff_cold, against at most 65 mV: met at every corner, by 2.7 mV at ff_cold.
- Runs: `/usr/bin/time -v python3 benches/unaroll.py lane --corner C --dir build/dev/g-C` on commit
  73f83e4 (doc/notes/digital.md, round 4).
