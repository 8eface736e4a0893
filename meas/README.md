# meas: the lane's measurements

`unaroll_meas` turns the transistor lane's waveforms into the lane's figures: inner eye, bit errors,
latency, capture slack and energy, and the worst of a figure over corners. It is C++17 with the standard
library only.

    cmake -S meas -B meas/build && cmake --build meas/build -j2 && ctest --test-dir meas/build

## Input

WAVE is written by ngspice in the lane deck's control block:

    set wr_singlescale
    set wr_vecnames
    wrdata lane.wave v(xrx.sum0p) v(xrx.sum0n) ... ivdd

This gives one header line of vector names, with `time` first, and then one row of numbers per time point. The reader
fails on a missing file, a first line of numbers (no `wr_vecnames`), a name given twice (no
`wr_singlescale`), a first column other than `time`, a row with the wrong number of fields or a field that
is not a number, a NaN or infinity, and time going back. Column names are matched without regard to case
(ngspice writes them in lower case). A name `x` also finds `v(x)` when there is no column called `x`.

SPEC is a text file of `key = value` lines. Blank lines and `#` lines are skipped; any other line that is
not `key = value` fails, and so does a key given twice. Times are in ps, thresholds in mV and levels in V.
Each column that a command reads has a key naming its vector (for example `sum0p = v(xrx.sum0p)`). If
that key is missing, the key itself is the name.

## Output

Figures are printed as `name = number`, one a line, on stdout. They are printed only when every figure of
the command has been computed; otherwise nothing is printed. Notes and failures go to stderr. Exit codes:
0 when the figures are printed, 1 when the measurement fails, and 2 on a usage error.

## Commands

### `unaroll_meas eye WAVE SPEC`: the inner eye at the selected speculative slicer

    bit n is sampled by slice k = n mod 4 at   t(n) = t_first + n*ui + aperture
    y(n)   = v(sum_k_p) - v(sum_k_n) at t(n), mV, linearly interpolated
    thr(n) = +h1p_k if d[n-1] = 1,  -h1n_k if d[n-1] = 0        d = the transmitted bits
    eye_k  = min{y - thr : d[n] = 1} - max{y - thr : d[n] = 0},  warmup <= n < nbits

Keys: `ui_ps t_first_ps aperture_ps warmup nbits bits h1p_0..h1p_3 h1n_0..h1n_3` (h1 in mV, both given as
magnitudes); columns `sum0p sum0n ... sum3p sum3n`. `bits` holds the transmitted 0s and 1s, at least
`nbits` of them, with bit 0 sampled at `t_first`. `warmup` is at least 1, because bit 0 has no previous bit.
Figures: `eye_inner_mv` (the worst slice), `eye_slice0_mv` .. `eye_slice3_mv`, `eye_bits`.
The command fails if the record does not reach every sample, or if any slice has no 1s or no 0s to judge.

### `unaroll_meas errors WAVE SPEC`: bit errors against the known PRBS

    byte b   = q0..q7 at the b-th falling edge of clkb (vdd/2), 1 when v >= vdd/2; q0 is the earliest bit
    r[8b+j]  = q_j of byte b;  at offset a, transmitted bit n is received as r[n + a]

`align_bits` is the a in 0..max_offset with the fewest errors over the bits that *every* candidate offset
can check: n in [warmup, nbits) with n + max_offset received. Judging all offsets over the same bits keeps
a large offset from winning because it checks fewer bits. When two offsets tie at the best, the result is
undecided and the command fails, so `max_offset` must stay below the pattern's period (127 for PRBS7).
`bit_errors` and `bits_checked` are counted at `align_bits` over every n in [warmup, nbits) whose byte was
received. `ebits_seen` counts the eq0 and eq1 bits read, two per byte, and `ebits_ones` counts those that
are 1. The error bits are not judged. Wrong bits are named on stderr.
Keys: `vdd t_stop_ps warmup nbits bits max_offset`; columns `clkb q0..q7 eq0 eq1`. `t_stop_ps` is the
deck's tran stop time, and a record that ends before it is a truncated run, which fails.

### `unaroll_meas latency WAVE SPEC`: pad to demux output

    centre(i)  = t_launch_first + i*ui + pad_delay      pad_delay = the pulse's peak at the pad after launch
    bit i -> r[m], m = i + align_bits (the alignment of 'errors', recomputed); byte b = m/8, position j = m mod 8
    edge(i)    = the last vdd/2 crossing of q_j after clkb's falling edge b-1 and up to edge b,
                 when q_j differs between bytes b-1 and b (otherwise bit i has no edge)
    latency(i) = (edge(i) - centre(i)) / ui

Figures: `latency_ui` (the worst bit), `latency_b0_ui` .. `latency_b7_ui` (the worst at each position of
the byte), and `latency_edges`. Keys: those of `errors` (except `eq0`, `eq1`), plus `ui_ps
t_launch_first_ps pad_delay_ps`. The command fails when a position has no edge among the checked bits.

### `unaroll_meas slack WAVE SPEC`: capture slack of the demux

    capture_N = DATA CLOCK rise|fall          (column names)
    for each such edge of CLOCK (vdd/2) at t_e in [t_from, t_to]:
      setup = t_e - (last DATA crossing at or before t_e) - t_setup
      hold  = (first DATA crossing at or after t_e) - t_e - t_hold     (crossings after t_to are ignored)

A data crossing exactly at a clock edge counts against both setup and hold. Keys: `vdd t_setup_ps t_hold_ps
t_from_ps t_to_ps capture_N ...`. Figures: `capture_slack_ps` (the least of all), `capture_setup_ps`,
`capture_hold_ps`, `capture_edges`, `capture_N_slack_ps` for each capture. The command fails when a capture
has no clock edge in the window, or no data crossing before or after its edges.

### `unaroll_meas energy WAVE SPEC`: energy per bit

    energy_pj = vdd * integral(ivdd dt over [t_a, t_b)) / ((t_b - t_a)/ui)     trapezoids on the file's grid

Keys: `vdd ui_ps t_a_ps t_b_ps`; column `ivdd`, the supply current in A, positive into the circuit. For
a source `Vdd vdd 0 ...` write `let ivdd = -i(vdd)`. The window must hold a whole number of bits, and a
charge that is not positive fails, because it means the sign is wrong. Figures: `energy_pj`, `power_mw`,
`energy_bits`.

### `unaroll_meas worst min|max V1 V2 ...`: the worst over corners

Prints `worst = X`: the least value (`min`, for floors such as the eye) or the greatest (`max`, for
ceilings such as the latency). It fails on any value that is not a number.

## Tests (`meas/tests`, run by ctest)

`meas_selftest` writes each case's data under `meas/build/tests/data/CASE`; nothing is committed. It runs
`unaroll_meas` on that data and checks the exit code, that stdout holds only figures, and each figure
against its closed-form value (relative tolerance 1e-5, the print's rounding). A failure case must give
a non-zero exit, an empty stdout, and a stderr message that names the reason.

| test | what it proves |
|---|---|
| eye_known_height | cursor c_k (120, 110, 130, 125 mV), h1 60, h2 12, h3 -5 mV, PRBS7: each eye is exactly 2(c_k - 17) mV and the worst slice is reported; each value is reached only by interpolation at t_first + n*ui + aperture, and the same data sampled without the aperture give a closed eye |
| eye_injected_threshold | h1p_1 + 3 mV closes slice 1 by exactly 3 mV, h1n_2 - 5 mV closes slice 2 by exactly 5, and a common +4 mV shift of both of slice 3's thresholds leaves it unchanged |
| worst_min_both_orders, worst_max_both_orders | unequal corners in both orders |
| errors_one_flipped_bit | 28 junk bits ahead, one bit flipped in the checked range and one in the warm-up: bit_errors 1, align_bits 28, bits_checked 508 (the last bytes not received), the flipped bit named |
| latency_known | per-position latency 10.25 - j UI, one byte half a UI late with a glitch ahead of its edge: latency_ui 10.75 and every position exact |
| slack_known | setup and hold per capture, both edge senses, edges before t_from and data after t_to ignored, and a crossing exactly at an edge (negative slack) |
| energy_known | an asymmetric current pulse every bit on an irregular grid: 0.4655 pJ/bit, 7.448 mW |
| truncated_{eye,errors,latency,slack,energy}_fails | a record that ends before the span it needs fails |
| truncated_eye_exit_nonzero | the same truncated eye run by ctest directly (WILL_FAIL) |
| missing_file, missing_column, unparsed_line, nan, no_header, time_back, spec_unparsed (_fails) | broken inputs are refused |
| no_bits_fails, undecided_alignment_fails | nothing to judge; two alignments tie (max_offset past the PRBS7 period) |
| energy_bad_window_or_sign_fails, worst_non_number_fails | a window of part of a bit, a current with the wrong sign, a value that is not a number |
