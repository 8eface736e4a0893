# Unaroll

Unaroll is a 16 Gb/s NRZ receiver slice for accelerator-to-accelerator board links, on the ASAP7
predictive FinFET kit at 0.7 V (5 % either way), 0 to 105 C: pad to an 8-bit byte at 2 GHz in
transistors, and on to a 16-bit word at 1 GHz in SystemVerilog (not built yet). A CTLE and a
quarter-rate, loop-unrolled first DFE tap with current-summed taps 2 and 3 let a link drop its 8 Gb/s
CTLE-only receiver and elastic buffer. Every block of the data path is a hand-written transistor
subcircuit (`spice/`), simulated pre-layout with ngspice 45.

## Block diagram

```
 bench driver --100n-- channel ---- pad -- term --sw-- ctle ==+== slice0 (ck0)   --d0--+
 PRBS7, 0.8 Vppd,      RLGC, 16 dB  150 fF  50R        code   +== slice1 (ck90)  --d1--+
 50R, 20 ps edges      at 8 GHz    each end                   +== slice2 (ck180) --d2--+-- demux 4:8 --> logic (SV, 1 GHz,
                                                              +== slice3 (ck270) --d3--+   q[7:0],      not built yet):
                                                              +== errslice (ck0) --e---+   eq[1:0],     8:16, PRBS checkers,
 bench phases ck0..ck270 (4 GHz) -- clkbuf x4 --> slices, errslice, demux                  clkb, clkw   training, registers
 slice k:  summer(x - h2 d[n-2] - h3 d[n-3]) -> P: strongarm @ +h1, N: strongarm @ -h1
           -> mux-latch (sel = d[n-1] from slice k-1, or forced in calibration) -> d[n]
```

Leaf blocks, one file each: `spice/channel.sp`, `term.sp`, `ctle.sp`, `clkbuf.sp`, `summer.sp`,
`strongarm.sp`, `thrdac.sp`, `trimdac.sp`, `mux.sp`, `demux.sp`; levels above: `slice.sp`,
`errslice.sp`, `rx.sp`. Behavioural twins with the same ports are in `spice/behav/` (for designing only).

## Results

Transistor schematic, no layout. tt = typical devices, 0.7 V, 25 C; "worst" is the worst of the five
locked corners (tt, ss_hot, ss_hot_rlo, ss_cold, ff_cold). Each figure names its run.

<!-- results: begin -->
(filled by benches/datasheet.py)
<!-- results: end -->

Not built yet, and listed in `signoff/pending`: the SystemVerilog logic (8:16, training, PRBS
checkers, registers), the C++ model (training time, horizontal eye, model agreement), the mismatch
bench (offset after trim) and the logic's flow.

## Commands

```
make lane    # the typical lane: 560 bits of PRBS7 through the channel at tt; prints eye, latency, energy
make test    # the tests: meas/ unit tests (ctest), the decision-net wire check, the channel's ladder
             # against its generator, the PRBS generators
```

Both do their own set-up on a fresh machine (Python packages, the `meas/` build). `make lane` takes
about 25 CPU-minutes (one ngspice thread) and writes `build/lane-tt/`.

Sign-off: `signoff run signoff/unaroll.toml` (CI runs it in `.ci/run`). Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, the list of unmet figures and parts not built yet.

Tools the project needs: `signoff` (the project's sign-off command), ngspice 45 with OSDI, the ASAP7
kit under `$PDK_ROOT` (`asap7/models/ngspice`, `bsimcmg.osdi`), python3 with NumPy (matplotlib for the
plots), cmake and a C++17 compiler.

## Where things are

- `spice/` blocks; `benches/` ngspice decks and the bench script (`benches/unaroll.py`: blocks, lane);
  `meas/` the C++ eye, error, latency, slack and energy measurement with its ctest tests;
  `signoff/` the configuration (`unaroll.toml`), the locked limits and `pending`; `tests/faults/`
  planted bugs (patches applied to a copy by the sign-off).
- `docs/datasheet.md` the datasheet; `docs/interfaces.md` ports and codes; `docs/training.md` the
  training rules for the logic; `docs/review.md` the design review table; `docs/design-notes.md` each
  design failure, its cause and fix; `docs/notes/` the blocks' full notes; `docs/attempts/` attempts at
  missed limits; `docs/plots/` channel loss and pulse, h1 threshold, the lane's eye.
