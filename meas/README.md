# meas: the lane's measurements

`unaroll_meas` turns the transistor lane's waveforms into the lane's figures: inner eye, bit errors,
latency, capture slack and energy, the held decision nets' moves and the error slicer's runts, and the
worst of a figure over corners. From the lane's pulse it gives the worst-case-pattern eye. It is C++17 with the standard library only.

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

Each slice is read at its own buffered clock, and each bit at the worst point of a short window around its
sampling instant:

    bit n is sampled by slice k = n mod 4 on its clock ck_k (ck0, ck90, ck180, ck270)
    e(n)   = the rising vdd/2 crossing of ck_k nearest t_first + n*ui, linearly interpolated between time
             points; it must be the only rising crossing within ui/4 of that time
    t(n)   = e(n) + aperture
    y(t)   = v(sum_k_p) - v(sum_k_n), mV, linearly interpolated
    thr(n) = +h1p_k if d[n-1] = 1,  -h1n_k if d[n-1] = 0        d = the transmitted bits
    z(n)   = the lowest y - thr over [t(n) - w/2, t(n) + w/2] if d[n] = 1, the highest if d[n] = 0
    eye_k  = min{z : d[n] = 1} - max{z : d[n] = 0},  warmup <= n < nbits

The window w is `eye_window_ps`; the lane uses 4 ps, so each bit counts at its worst within +-2 ps of the
instant. We take the worst over a window because the aperture comes from a bench with ideal inputs and
leaves out the StrongARM's kickback, while the instant sits where the eye changes by about 10 mV/ps. The
window's ends are interpolated, and every time point inside it is read.

`t_first` only tells which edge samples which bit. The lane gives ck0's interpolated crossing for bit 0,
but a t_first a few picoseconds off gives the same eye. A slice whose clock has no rising crossing within
ui/4 of a bit's time, or more than one, fails the command, so a stopped, swapped or glitching clock cannot
pass.

Keys: `ui_ps t_first_ps aperture_ps eye_window_ps vdd warmup nbits bits h1p_0..h1p_3 h1n_0..h1n_3` (h1 in
mV, both given as magnitudes); columns `sum0p sum0n ... sum3p sum3n` and `ck0 ck90 ck180 ck270`. `bits`
holds the transmitted 0s and 1s, at least `nbits` of them. `warmup` is at least 1, because bit 0 has no
previous bit.

| figure | meaning |
|---|---|
| `eye_inner_mv` | the worst slice's eye_k |
| `eye_slice0_mv` .. `eye_slice3_mv` | eye_k of each slice |
| `eye_window_ps` | w, the window the figures above were read over |
| `eye_point_mv` | the worst slice's eye at t(n) alone (w = 0), for comparison |
| `eye_edge0_ps` .. `eye_edge3_ps` | each slice's e(n) - (t_first + n*ui), the mean over its bits |
| `eye_bits` | nbits - warmup |

The command fails if the record does not reach every window, or if any slice has no 1s or no 0s to judge.

### `unaroll_meas pattern PULSE SPEC`: the worst-case-pattern eye from the pulse

PRBS7 does not hold every long pattern, so a long post-cursor tail can close the eye further than the run
shows. This command reads the pulse response at each summer output and gives the worst-case (peak
distortion) inner eye on the lane's codes and sampling instant:

    h_j    = pulse_k at t_sample + j*ui, mV, linearly interpolated, for every j whose time lies in the record
    r_j    = h_j - tap2 for j = 2, h_j - tap3 for j = 3, h_j for every other j
    isi_k  = sum of |r_j| over j != 0, 1
    eye_worst_k = 2 (h_0 - isi_k) - |(h_1 - h1p_k) - (h1n_k - h_1)|

The last term is what speculation leaves of h1: the P slicer sees h_1 - h1p and the N slicer h1n - h_1.
With h1p = h1n = h_1 it is 0. The same pulse also gives the eye of the bits sent, by superposition:

    y(n)   = sum_j h_j b[n-j] - tap2 b[n-2] - tap3 b[n-3]     b = +1 or -1 for the bits sent, 0 before bit 0
    eye_linear_k = min{y - thr : d[n] = 1} - max{y - thr : d[n] = 0},  warmup <= n < nbits

PULSE is a table in the wrdata form (`time` in s first, then the pulse of each slice in V). The record must
hold one period of the pulse (the lane's pulse comes from an inverse FFT with a 20 ns period), and no more,
or a cursor would count twice. Keys: `ui_ps t_sample_ps tap2_mv tap3_mv warmup nbits bits h1p_0..h1p_3
h1n_0..h1n_3`; columns `pulse0 .. pulse3`. `tap2_mv` and `tap3_mv` are the tap weights that the summer
subtracts at the chosen codes (outp - outn = A vin - t D), and `bits` must reach the last pre-cursor of
bit nbits - 1.

| figure | meaning |
|---|---|
| `eye_worst_mv` | the worst slice's eye_worst_k |
| `eye_worst_slice0_mv` .. `eye_worst_slice3_mv` | eye_worst_k of each slice |
| `eye_linear_mv` | the worst slice's eye_linear_k: the bits sent, through the same pulse |
| `pattern_cursors` | the number of cursors read from the record |

Both figures are linear: the pulse is the small-signal response at the lane's operating point. The gap
between `eye_linear_mv` and `eye_worst_mv` is what the run's pattern hides; the gap between `eye_linear_mv`
and the lane's `eye_inner_mv` is what the transistors add (compression, kickback, the window).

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

### `unaroll_meas held WAVE SPEC`: how far a held decision net moves from its rail

A mux-latch holds its decision net d (and, through db's inverter, db) while its phase is low. A demux flop
that opens onto a held net, or a kick through a clocked device, moves it; the taps and the next mux read it
all the while.

    held_N = NET CLOCK       NET is held while CLOCK is low
    span   = from a falling crossing of CLOCK through vdd/10 in [t_from, t_to] to its next rising crossing
             of vdd/10 (below a tenth of vdd the latch's clocked devices are off)
    rail   = vdd if NET >= vdd/2 where the span starts, else 0
    held_N_sag_mv = the largest |NET - rail| over its spans, every grid point read, the ends interpolated

Figures: `held_sag_mv` (the largest over every net), `held_worst_ps` (when), `held_spans`, and
`held_N_sag_mv` for each net. Keys: `vdd t_from_ps t_to_ps held_N ...`. The command fails when a net has
no span in the window.

### `unaroll_meas latch WAVE SPEC`: an SR latch's runts and resolution, cycle by cycle

    cycle   = from a rising crossing of the clock through vdd/2 at t_e in [t_from, t_to] to the next, t_n
    final   = each output's rail at t_n; outp and outn must end on opposite rails (else undecided: fails)
    runt    = for an output that ends the cycle on the rail it began it on, its largest |v - rail|
    resolve = the time at which both outputs have last entered the band within vdd/10 of their final
              rails (interpolated), less t_e; 0 when neither leaves it

Figures: `latch_runt_mv`, `latch_resolve_ps` (the worst cycle's), `latch_cycles`, and `latch_runt_cycles`
(cycles with a runt past vdd/10). Keys: `vdd t_from_ps t_to_ps`; columns `outp outn clock`. The lane reads
the error slicer's e and eb on ck0 and prints them as `err_runt_mv` and `err_resolve_ps`.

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
| eye_known_height | four clocks with edges 1.3, -2.1, 3.7 and -0.9 ps off t_first + n*ui, cursor c_k (120, 110, 130, 125 mV), h1 60, h2 12, h3 -5 mV, PRBS7: each eye is exactly 2(c_k - 17) mV and the worst slice is reported, with each slice's edge offset; the window's ends are reached only by interpolation, and each value only at its own slice's edge; +-3 ps closes each eye by exactly 10 mV more, the instant alone opens it by 20; the same data read without the aperture give a closed eye |
| eye_own_edge_per_slice | t_first 5 ps late leaves every eye unchanged; the same summer outputs under clocks that all carry ck0's offset read slice 0 right and close every other slice by more than 10 mV |
| eye_injected_threshold | h1p_1 + 3 mV closes slice 1 by exactly 3 mV, h1n_2 - 5 mV closes slice 2 by exactly 5, and a common +4 mV shift of both of slice 3's thresholds leaves it unchanged |
| eye_window_dip | slice 2's worst 1 dips 7 mV 1.5 ps after its instant, between two time points of the window: slice 2 closes by exactly 7 mV and the instant's eye does not move |
| eye_swapped_clock_fails, eye_glitching_clock_fails, eye_missing_clock_fails | slices 1 and 3 on each other's clock, slice 2 on ck90, two rising crossings near one bit, a clock column or vdd missing |
| pattern_known_pulse | cursors -1..5 with taps, h1p 38 and h1n 43 (47 on slice 1): the worst-case eye of each slice exact; PRBS7 holds both worst 7-bit words, so its eye by superposition is the same |
| pattern_linear_known_bits | 11110000 repeated through a pulse with a pre-cursor and h4: each slice's eye by superposition exact, and different from the one with pre- and post-cursors swapped |
| pattern_short_record_fails | a pulse record with no pre-cursor, a missing pulse column |
| worst_min_both_orders, worst_max_both_orders | unequal corners in both orders |
| errors_one_flipped_bit | 28 junk bits ahead, one bit flipped in the checked range and one in the warm-up: bit_errors 1, align_bits 28, bits_checked 508 (the last bytes not received), the flipped bit named |
| latency_known | per-position latency 10.25 - j UI, one byte half a UI late with a glitch ahead of its edge: latency_ui 10.75 and every position exact |
| slack_known | setup and hold per capture, both edge senses, edges before t_from and data after t_to ignored, and a crossing exactly at an edge (negative slack) |
| energy_known | an asymmetric current pulse every bit on an irregular grid: 0.4655 pJ/bit, 7.448 mW |
| held_known | a 40 mV dip on a held-high net and a 25 mV rise on a held-low one are read exactly, with the time of the worst; a 300 mV dip while the clock is high is not counted; 18 spans a net |
| held_no_span_fails | a clock that never falls: no span to judge |
| latch_known | ramps whose 90 % points fall 48 ps after the edge (one cycle 88 ps), between grid points; a 200 mV runt on the output that stays high and a 50 mV bump on the one that stays low: runt 200 mV, resolution 88 ps, one runt cycle of 18 |
| latch_undecided_fails | a cycle that ends with both outputs high |
| truncated_{eye,errors,latency,slack,energy}_fails | a record that ends before the span it needs fails |
| truncated_eye_exit_nonzero | the same truncated eye run by ctest directly (WILL_FAIL) |
| missing_file, missing_column, unparsed_line, nan, no_header, time_back, spec_unparsed (_fails) | broken inputs are refused |
| no_bits_fails, undecided_alignment_fails | nothing to judge; two alignments tie (max_offset past the PRBS7 period) |
| energy_bad_window_or_sign_fails, worst_non_number_fails | a window of part of a bit, a current with the wrong sign, a value that is not a number |
