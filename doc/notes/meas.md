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

## Second round: each slice at its own edge, and the worst-case pattern

The first lanes read every slice at ck0's buffered edge plus n UI, with that edge taken as the first time
point after the crossing, and the aperture came from a bench with ideal inputs. The eye was therefore read
up to a picosecond and more from each slicer's true instant, on the eye's steep early side, and without the
StrongARM's kickback. A PRBS7 run also cannot show the eye that a long post-cursor tail leaves for a worse
pattern. This round changed three things.

- `eye` reads each slice at its own clock column (`ck0` .. `ck270` in the spec), at the rising vdd/2
  crossing interpolated between time points, plus the aperture. Each bit counts at its worst over a window
  around that instant (`eye_window_ps`, 4 ps in the lane: +-2 ps), and the command prints the window it
  used, the eye at the instant alone (`eye_point_mv`) and each slice's mean edge offset from
  t_first + n*ui (`eye_edge0_ps` .. `eye_edge3_ps`). t_first only picks the edge; a slice with no rising
  crossing within ui/4 of a bit's time, or more than one, fails.
- `pattern` (new, `meas/src/pattern.cpp`) reads the lane's pulse at the four summer outputs and gives the
  worst-case (peak distortion) inner eye on the lane's codes and instant: the cursor less the h1 that
  speculation leaves with the measured P and N thresholds, h2 and h3 less the measured tap weights, and
  every other pre- and post-cursor of the pulse's period in full; the worst slice is `eye_worst_mv`. It
  also gives the eye of the bits sent through the same pulse by superposition (`eye_linear_mv`), so the
  two linear figures show what PRBS7 hides.
- `benches/lane.py` writes the clock columns and `eye_window_ps = 4` into `meas.spec`, finds bit 0's ck0
  edge (and so `sample_offset_ps`) by interpolation, writes the chosen code's pulse and `pattern.spec`
  into the run's `pulse/` folder and prints `eye_worst_mv` and `eye_linear_mv` after the eye. The tap-2
  loop reads its clock and d crossings by interpolation too, and fails with a run error when a slice's d
  never changes within 2 UI of its clock edge (it printed 0 before).

Tests: eight new cases (`meas/README.md`, Tests): a known per-phase edge offset (four clocks 1.3, -2.1,
3.7 and -0.9 ps off, each slice's signal right only at its own edge), t_first 5 ps off, clocks that all
carry ck0's offset, a swapped clock, a glitching clock, a missing clock column or vdd, a known dip inside
the window, and two known pulses. ctest from an empty `meas/build` (gcc 12.4.0, no warnings):
`100% tests passed, 0 tests failed out of 34`. The same suite passed under `-fsanitize=address,undefined`
in a Debug build (`build/dev/meas/asan`) with no sanitizer report.

    cmake -S meas -B meas/build && cmake --build meas/build -j2 && ctest --test-dir meas/build

A second mutation trial (`build/dev/meas/mutate2.py`, log `build/dev/meas/mutate2.log`) applied 13 single
bugs to a copy of `meas/src`: falling clock edges, the crossing on the time point after it, every slice at
t_first + n*ui, the window taken as its half width, no window end at its late side, no window ends, no time
points inside the window, several edges allowed near one bit, the tap sign, no pre-cursors, pre- and
post-cursors swapped, h1 from the P threshold only, and the N threshold's magnitude from the P one in the
linear eye. Each made at least one ctest fail; a no-op control made none.

One short lane at tt checked lane.py's changed path end to end (spec lines, edge search, pattern files, the
figures, the tap-2 loop): `python3 benches/unaroll.py lane --corner tt --dir build/dev/meas/lane120 --bits
120`, on this branch's sources (with junction capacitance), 531 CPU-s and 9.5 min wall. It printed every
figure: 0 errors in 68 checked bits, `eye_inner_mv` 282.9 (294.7 at the instant alone), `eye_worst_mv`
335.0, `eye_linear_mv` 397.3 over 320 cursors, `tap2_loop_ps` 69.0. A 120-bit run proves the path, not
the figures; no 560-bit lane was run for this round.

### The tt lane read both ways

The waveform is the tt lane of `signoff sim signoff/unaroll.toml lane --corner tt` on the sources of
commit 11dcf84 (before junction capacitance; its eye, 267.491 mV, is the sign-off run of commit 9fe98fb's
267.5). It was copied to `build/dev/meas/lane_tt` and measured again, without ngspice, by
`build/dev/meas/remeasure.py` (log `remeasure.log`); an independent numpy reading
(`build/dev/meas/check_eye.py`, 4,001 points a window) agrees within 0.003 mV.

| reading | eye_inner_mv | slices 0 / 1 / 2 / 3 (mV) |
|---|---|---|
| old: ck0's edge on the time grid plus n UI, at the instant | 267.5 | 281.9 / 267.5 / 281.7 / 277.0 |
| ck0's interpolated edge plus n UI, at the instant | 285.0 | 305.2 / 285.0 / 288.5 / 288.5 |
| each slice's own interpolated edge, at the instant (`eye_point_mv`) | 291.8 | 302.2 / 304.1 / 291.8 / 308.8 |
| own edge, worst over +-1 ps | 278.6 | 282.5 / 278.6 / 285.4 / 285.0 |
| **own edge, worst over +-2 ps (the new `eye_inner_mv`)** | **265.4** | 276.7 / 265.4 / 278.4 / 274.4 |
| own edge, worst over +-3 ps | 265.4 | 272.8 / 265.4 / 270.2 / 274.4 |

The grid's ck0 edge for bit 0 was 691.728 ps, the interpolated crossing 690.520 ps: 1.2 ps late, which
moves `sample_offset_ps` from -1.33 to -2.54 ps. The other slices' edges sit 0.73 to 0.76 ps before ck0's
edge plus n UI (`eye_edge1_ps` .. `eye_edge3_ps`). Slices 1 and 3 read the same over +-2 and +-3 ps: their
worst point is the kickback dip, inside +-2 ps. The tap-2 loop's clock to d is 34.5 ps read by
interpolation against 33.0 ps on the grid, so `tap2_loop_ps` goes from 45.3 to 46.9 ps.

From the same run's pulse (CTLE code 7, rebuilt from `pulse/pulse_ac7.txt` as `lane.pulse_ac` does it:
its cursor 228.44 mV and h1 33.07 mV match the run's figures; instant 462.25 ps after bit 0's launch, h1
threshold 33.86 mV, tap weights -14.02 and -4.73 mV at codes -9 and -3), read by `lane.pattern_eye`:
`eye_worst_mv` 356.8 (slices 357.4 / 356.8 / 360.5 / 360.5), `eye_linear_mv` 408.4, over 320 cursors.
The pulse's tail past h3 sums to 38.5 mV a slice and its pre-cursors to 7.6 to 8.8 mV. So in the linear
reading PRBS7 hides 51.6 mV of eye at tt on the project's channel, and the transistors take a further
143 mV off PRBS7's linear eye (compression, kickback and the window).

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
- **A glitching clock passed.** In the second trial, allowing several rising crossings near one bit
  (and taking the first) left every test passing. Cause: no test clock crossed twice. Fix: the case
  `eye_glitching_clock_fails`, a 3 ps pulse on ck90 6 ps ahead of one edge, which must fail.
- **A crossing exactly at a clock edge.** At first it counted only against setup. Fix: it counts against
  both setup and hold, which is conservative, and the slack test holds one such crossing.

## Open points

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
- `pattern` reads `pulse/pulse.txt` (the chosen code's pulse at the four summer outputs, written by
  lane.py in the wrdata form) with `pulse/pattern.spec`.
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

Everything else in its spec matched: eye (with `t_first_ps = t_first - ap` and `aperture_ps = ap`, the
sample lands on `t_first`; since the second round below, t_first_ps is ck0's interpolated edge for bit 0
and the spec names the four clocks), `nbits = CHECKED_END` with the longer `bits` string, `max_offset = 64` (below
127), the slack captures and window, and the energy window of whole bits.

## Not done

- When this part was finished no lane run existed; the lane runs since (doc/design-notes.md, the
  sign-off run of commit 9fe98fb) read real ngspice 45 waveforms with it. The reader's format is taken from ngspice's
  source, not from a file written by ngspice 45 here (ngspice was not run for this part).
- There is no `make` target for meas/ alone. The project Makefile's `ctest` target builds `meas/` and runs
  `ctest --test-dir meas/build --output-on-failure`, which is the same suite.
