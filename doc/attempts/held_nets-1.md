# held_nets, attempt 1

- What changed: the mux-latch's keeper from 1+1 to 3+3 fins of lvt (spice/mux.sp), against the demux
  flops that open their masters onto a held d2 or d3 (doc/notes/digital.md, round 4).
- Figure: held_sag_mv 69.1 mV at tt (d2, held high; d3 59.4 mV), 64.7 mV at ss_hot, against at most
  65 mV; 81.8 mV at ss_hot_rlo before the change (1+1 fins). Missed at tt.
- Runs: `/usr/bin/time -v python3 benches/unaroll.py lane --corner C --dir build/dev/f-C` on commit
  d8b03e9 (tt, ss_hot); before: build/dev/base-ss_hot_rlo on commit e893491, figures by
  `unaroll_meas held` on its waveforms.
