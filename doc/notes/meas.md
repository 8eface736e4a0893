# Design notes: meas (the lane's measurement code)

Scope: `meas/` (C++17, CMake, ctest). No simulation was run, because this part has none.
ngspice was not invoked. The wrdata format was taken from ngspice's own source (`ft_writesimple`
in `src/frontend/postcoms.c`). That source prints the header ` time v(x) ...` in lower case and each row as
`% .8e` fields, with the precision set by `numdgt`. No real lane waveform has been read yet.

## What was built

- `meas/src/`: `wave.cpp` (the wrdata reader), `spec.cpp` (the `key = value` reader), and one file per
  command: `eye.cpp`, `errors.cpp` (demux bytes and alignment, shared with latency through `errors.hpp`),
  `latency.cpp`, `slack.cpp`, `energy.cpp`, `worst.cpp`, plus `main.cpp`. The definitions are written at
  the top of each file and in `meas/README.md`.
- `meas/tests/selftest.cpp` generates each case's waveform and spec (into `meas/build/tests/data`) and
  checks the figures against closed-form values. The failure cases must give a non-zero exit, an empty
  stdout and a stderr message that names the reason. There are 24 cases, plus one plain ctest WILL_FAIL
  run of a truncated eye with its generating fixture.
- `meas/.gitignore` ignores `build/`.

## Results

    cd /work/main && cmake -S meas -B meas/build && cmake --build meas/build -j2 && ctest --test-dir meas/build

The build is from an empty `meas/build` with gcc 12.4.0 and no warnings under `-Wall -Wextra -Wpedantic -Wconversion -Wshadow`.
ctest: `100% tests passed, 0 tests failed out of 26`, in 2.7 s. The figures checked exactly are:
eye 206/186/226/216 mV per slice with inner 186, injected thresholds giving 183 and 221 (a common
shift leaves the eye unchanged), bit_errors 1 with align 28 and 508 checked, latency 10.75 UI with each
position exact, slack -10/7/12 ps, energy 0.4655 pJ/bit and 7.448 mW, and worst-of in both orders.

The same suite was also run under `-fsanitize=address,undefined` with a Debug build in
`build/dev/meas/asan` (since removed). All 26 passed with no sanitizer report.

A mutation trial (`build/dev/meas/mutate.sh`, log `build/dev/meas/mutate_final.log`) applied 19 single
bugs to a copy of `meas/src`: the h1n sign, no aperture, selection on d[n], worst slice, clkb's edge, bit
order, window, tie check, first crossing, best for worst, t_to, t_from, a crossing at the edge, rectangle
rule, bit count, min/max, no interpolation, no truncation check, and no time order. Each one made at
least one ctest fail.

Speed: a waveform of 150,000 rows by 40 columns (96 MB, `% .8e`) is read and measured in 2.3 s.

## Failures met, their cause, their fix

- **Tests that did not test.** The first trial left three bugs standing.
  (1) Left-rectangle integration passed the energy test. Cause: a symmetric triangle on a uniform grid makes
  the rectangle's errors cancel, since on each linear segment the error is -(delta i)*h/2. Fix: the pulse
  rises in 5 ps and falls in 15 ps, on an irregular 7.3 ps grid.
  (2) Dropping the interpolation passed the eye test. Cause: every sample lay on a flat top, and then on a
  ramp that ran the same way for every bit, so the error was a common shift that cancels in min(1s) -
  max(0s). Fix: each bit's value is reached only mid-ramp, and the ramp's direction follows the bit.
  (3) Taking the first crossing for latency passed. Cause: the data had one crossing per edge. Fix: one
  byte's q0 glitches 60 ps before its edge.
- **Underflow refused as junk.** The first reader rejected any number for which strtod set ERANGE, which
  includes a denormal such as 1e-320 that ngspice can print for a node near zero. Fix: only a
  non-finite value (overflow is infinity) is refused.
- **A crossing exactly at a clock edge.** At first it counted only against setup. Fix: it counts against
  both setup and hold, which is conservative, and the slack test holds one such crossing.

## Choices the brief left open (open points)

1. **Alignment sense.** Received bit m = 8*byte + j carries transmitted bit m - align_bits, with
   align_bits >= 0, because the record starts before bit 0 reaches the demux. align_bits is chosen over the
   bits that every candidate offset can check. bit_errors and bits_checked are then counted over all
   received bits at the chosen offset. `max_offset` must stay below 127 for PRBS7, or offsets a and a + 127
   tie and the command fails as undecided, which the test shows.
2. **Truncation for errors and latency.** Their own span is not fixed, because bits still in the pipeline
   at the end are not received by design. They therefore need the key `t_stop_ps`, the deck's tran stop
   time, and a record ending before it fails. eye, slack and energy check the span they sample.
3. **Extra figures** (informative; no row reads them): `eye_bits`, `ebits_ones`, `latency_edges`,
   `capture_setup_ps`, `capture_hold_ps`, `capture_edges`, `power_mw`, `energy_bits`.
4. **Column names.** Each column is found through the spec key of its logical name (e.g.
   `eq0 = v(xrx.xdm.eq0)`), and through the key itself when the spec has no such key. The match ignores
   case, and `x` also finds `v(x)`.
5. **Energy sign.** A charge over the window that is not positive fails, so a raw `i(vdd)` (negative
   when it supplies the circuit) cannot pass. Write `let ivdd = -i(vdd)`.
6. **Latency includes wrongly received bits.** A bit that was received wrong but whose q toggles is
   still counted. This is conservative, and bit_errors reports it separately.

## Interface to the lane bench

- wrdata with `set wr_singlescale` and `set wr_vecnames`. The default numdgt of 8 is enough.
- Spec keys, per command: see `meas/README.md`. The lane's spec file can be one file holding every key,
  since each command reads only its own keys. Two exceptions: `capture_*` keys belong to slack only, and a
  key whose value names a column must name a real column.
- Exit 0 means figures were printed. Any non-zero exit is a failed run, and stdout is then empty.
- `worst` for signoff corners: `unaroll_meas worst min 41.2 38.9 ...` prints `worst = 38.9`.

## Interface changes needed in `benches/lane.py` (read, not edited here)

As read in the tree when this part was finished (since mended: `benches/lane.py` now writes `t_stop_ps`
and `ivdd`, and the lane runs of the sign-off measure through `unaroll_meas`), its `meas.spec` did not
yet match the interface:

1. **`t_stop_ps` is missing.** `errors` and `latency` need it, and without it they fail with
   `no key 't_stop_ps'`. Add `t_stop_ps = {t_stop}` with the same `t_stop` that `lane_deck` gives tran:
   `T_FIRST + (NBITS + 2) * UI + 700`.
2. **`ivdd = i(vdd)` has the wrong sign.** For `Vdd vdd 0 {vdd}`, `i(vdd)` is negative while the
   source supplies the lane, so `energy` fails with "not a positive charge". Add `let ivdd = -i(vdd)` before
   `wrdata`, write `ivdd` instead of `i(vdd)`, and set `ivdd = ivdd` in the spec. ngspice names a wrdata
   column by the text typed (`ft_evaluate` renames a single-vector result to its parse text), so a bare
   `-i(vdd)` in the wrdata line would give an awkward column name.
3. `eq0`/`eq1` are not in the spec, so they fall back to `eq0`, which finds `v(eq0)`. That works, but the
   tool notes warn against a net named `eq`. If the demux's net is renamed, set `eq0 = v(...)` and
   `eq1 = v(...)`.

Everything else in its spec matches: eye (with `t_first_ps = t_first - ap` and `aperture_ps = ap`, the
sample lands on `t_first`), `nbits = CHECKED_END` with the longer `bits` string, `max_offset = 64` (below
127), the slack captures and window, and the energy window of whole bits.

## Not done

- When this part was finished no lane run existed; the lane runs since (doc/design-notes.md, the
  sign-off run of commit 9fe98fb) read real ngspice 45 waveforms with it. The reader's format is taken from ngspice's
  source, not from a file written by ngspice 45 here (the brief says not to run ngspice).
- There is no `make` target for meas/ alone. The project Makefile's `ctest` target builds `meas/` and runs
  `ctest --test-dir meas/build --output-on-failure`, which is the same suite.
