# Unaroll model

The model (`model/`, C++17) runs the lane bit by bit at 16 Gb/s around the Verilated logic (`rtl/`, top
`unaroll_logic`). It takes everything it knows about the transistors from one text file of a corner's fits,
written by `benches/fits.py` from the benches' measured arrays. It trains the logic, reports the training
time and flags, the codes found, the inner eye at the selected slicer and the bathtub, and it replays a
transistor lane run bit for bit for the comparison between the two.

```
make model                                      # model/build/unaroll_model, with the logic Verilated
model/build/unaroll_model MODE FITS [--option value ...]
```

## The lane, bit by bit

Bit n is sampled by slice k = n mod 4. Its sampling instant is t_n = t_s + n UI + j_n, where t_s is the
model's sampling instant (below) and j_n the random jitter of that sample. Time is counted from the centre
of the bit at the source (the bench driver), as in the lane's `sample_at_ps`.

| step | equation | from the fit file |
|---|---|---|
| pad pulse | p_pad,c(t): one symbol from idle at the pad, for CTLE code c | `pad<c>.pulse_mv` |
| chain | H_c,k(s) = g prod(1 - s/z_i) / prod(1 - s/p_i); p_c,k = H_c,k applied to p_pad,c | `chain<c>.*` |
| linear sample | x_n = sum_m a_(n-m) p_c,k(t_s + m UI) + j_n sum_m a_(n-m) p'_c,k(t_s + m UI) | |
| compression | f(x) = x / (1 + abs(x/V)^(2r))^(1/(2r)) | `compression.*` |
| summer | v_n = f(x_n) - t2(h2) D_(n-2) - t3(h3) D_(n-3) | `tap.h2_mv`, `tap.h3_mv` |
| kickback | w_n = G_k v_n + O_k | `kick.*` |
| slicer i | decides 1 when w_n + e - theta_i > 0 | |
| thresholds | theta = +h1_i(h1) (P), -h1_i(h1) (N), +-T(thr) (error), times (1 + gamma_i), + o_i + trim_i s_i | `h1.*`, `err_thr_mv`, `trim_step_mv` |
| mux | d_n = frc ? (fsel ? P : N) : (d_(n-1) ? P : N) | |
| error bit | e_n from the error slicer, slice 0 only (bits 0, 4, 8, 12 of a word) | |

Here a = +1 for a 1 sent and -1 for a 0, D = +1 for a decision of 1 and -1 for a 0 (as the summer's equation
has it), e is a fresh Gaussian draw of `noise_mv` rms for each decision, j_n a Gaussian draw of `jitter_ps`
rms for each sample, shared by the slice's two slicers (and by the error slicer on slice 0), o_i and gamma_i
the slicer's offset and DAC gain error. Positive trim and threshold codes raise the threshold, as in the
transistors. The jitter enters through the pulse's slope, to first order: at 0.5 ps rms the second-order term,
half the jitter's variance times the sum of the cursors' curvatures, is under 0.06 mV at tt. The slope sum
takes the first 16 post-cursors, beyond which the slope sums to under 0.02 mV/ps on the tt lane. With `cal` on
the slicer inputs see no data: x_n = 0, so each slicer sees its noise and offset alone. The logic bench
scales x_n by a factor that it sets (`Lane::set_input_scale`, 1 otherwise) for a far end gone idle behind
the AC coupling. The mux draws only the decision it passes on, which has the same statistics as drawing
both.

The linear sample is a sum over a window of up to 7 precursors and the post-cursors to the end of the pad
pulse (64 UI after its peak, about 69 bits in all). The model refuses a pulse whose cursors outside the
window sum to more than 0.5 % of the main cursor (the tail is long: at tt the cursors beyond 40 UI still
sum to 0.6 mV). The sum is taken from tables of the cursor sums of every pattern of four bits (single
precision), 18 lookups a bit.

Every 16 decisions make a word: the earlier byte `q` = d[0..7] with `eq` = e of bits 0 and 4, and the later
byte d[8..15] with e of bits 8 and 12. The logic takes the earlier byte on the falling edge of `clk` and the
later one on the rising edge. Between the slicers and the logic the words pass through a pipe that makes the
lane's latency L of `doc/training.md` (`--latency`, 3 by default, as in the logic bench): the first word
sliced with a new code reaches the logic's word register L word clocks after the code changed. A dev check in
manual mode (h1 stepped from 0 to 63 with the P slicers forced, `word` read each word clock) found the word
register all zeros 3 word clocks after the code output changed at L = 3, and 1 at L = 1. After each word clock
the model reads every code from the logic's ports and applies it from the next bit on. Before reset is
released the model runs 8 word clocks with `rst_n` low, data flowing, and it then writes the control register
once over APB4 (start, and the CTLE code of the run); `train_cycles` counts word clocks from the release of
reset to the first word clock with `trained` high. `--max-words` (100,000) stops a run that neither trains nor
fails.

The run's random numbers come from fixed seeds (xoshiro256** and a ziggurat Gaussian of our own, so that a
seed gives the same stream on every machine): one stream for the noise, one for the jitter, one for the
offsets and one for the DAC gain errors.

## The fit file

Plain text, one entry a line: `key = value`, or an array `key[N] = v1 v2 ...` continued on lines that
start with `+`. Blank lines and lines that start with `#` are skipped. A missing required key, an unknown
key, a key given twice, a value that is not a finite number, an array whose count is not N and any other
line fail the run, naming the file and line. Poles and zeros are written `-5.3` or `-31.8+22.2j`, in GHz
(s = j f with f in GHz); every pole must lie in the left half-plane.

| key | size | unit | meaning |
|---|---|---|---|
| `format` | text | | `unaroll-fits-1` |
| `corner` | text | | the corner's name |
| `ui_ps` | 1 | ps | 62.5 |
| `pad.t0_ps`, `pad.dt_ps` | 1, 1 | ps | time of the first pad sample after the bit's centre at the source; step |
| `pad<c>.pulse_mv` | N each, c = 0..7 | mV | pad pulse with CTLE code c (the CTLE's input loads the pad) |
| `chain<c>.poles_ghz` | P | GHz | the chain's poles at code c, shared by the four slices |
| `chain<c>.s<k>.zeros_ghz`, `chain<c>.s<k>.gain` | Z <= P, 1 | GHz, V/V | zeros and DC gain of slice k at code c |
| `compression` | text | | `rapp` or `none` |
| `compression.knee_mv`, `compression.order` | 1, 1 | mV, - | V and r of f(x), with `rapp` |
| `kick` | text | | `line` or `none` |
| `kick.gain`, `kick.offset_mv` | 4, 4 | -, mV | G_k and O_k per slice, with `line` |
| `h1.s0p_mv` ... `h1.s3n_mv` | 64 each | mV | threshold magnitude of each speculative slicer at h1 codes 0..63 |
| `err_thr_mv` | 256 | mV | error threshold magnitude at codes 0..255 (the same unit as h1) |
| `tap.h2_mv`, `tap.h3_mv` | 63 each | mV | tap weight t at signed codes -31..31 |
| `trim_step_mv` | 9 | mV | trim step of each slicer (s0P s0N s1P s1N s2P s2N s3P s3N error) |

Entries with stated defaults, which may be left out:

| key | default | meaning |
|---|---|---|
| `offset_mv[9]` | 0 | each slicer's offset, input-referred |
| `offset_sigma_mv`, `offset_seed` | 0, 20261221 | when the sigma is not 0, a Gaussian draw per slicer is added to `offset_mv` |
| `dac_gain_sigma_pct`, `dac_gain_seed` | 0, 20261222 | threshold DAC gain error per slicer (h1 and error threshold), % rms |
| `noise_mv`, `noise_seed` | 1.0, 20261223 | input-referred noise per decision, rms |
| `jitter_ps`, `jitter_seed` | 0.5, 20261224 | random jitter per sample, rms |

The mismatch bench's printed sigmas go into `offset_sigma_mv` and `dac_gain_sigma_pct` when it exists.

## What the benches hand over

`benches/fits.py` writes the file. The benches call its functions (`chain_fits`, `compression_fit`,
`kick_fit`, `err_table`, `write`) with the arrays that `benches/meas_model.py` and the lane's pulse
return; from the shell it reads the same arrays from files:

```
python3 benches/fits.py --pulse RUN/pulse --slicer SLICER.txt --taps TAPS.txt \
    --compression COMPRESSION.txt|none --kick KICK.txt|none --corner tt --out FITS
python3 benches/meas_model.py compression|kickback|slicer --corner tt --dir DIR   # DIR/compression.txt, ...
```

| input | from | how it is read |
|---|---|---|
| `pulse_ac<c>.txt`, c = 0..7 | `meas_rx.measure` (the rx-level AC at each CTLE code, which the lane bench runs too) | the pad and the four summer outputs over 50 MHz to 100 GHz; each times the driver's bit and inverse-FFT'd as the lane does; the level before the pulse arrives taken off |
| slicer tables | `meas_model.slicer_tables` (`meas_model.py slicer`: `slicer.txt`) | `h1_c0_mv` .. `h1_c63_mv` (P slicer), `h1n_c0_mv` .. `h1n_c63_mv` (N slicer, magnitude); `err_thr_c128_mv`, `err_thr_c192_mv`, `err_thr_max_mv` (code 255); `trim_pos_mv`, `trim_neg_mv` |
| tap figures | `meas_summer.tap_mv` (`meas_summer.py --taps`) | `h2_m31_mv` .. `h2_p31_mv`, `h3_...` |
| compression | `meas_model.compression` (`compression.txt`) | rows `linear_mv output_mv` |
| kickback | `meas_model.kickback` (`kick.txt`) | rows `slice static_mv aperture_mv` |

Each speculative slicer takes its own side's h1 table: the P slicers the P table, the N slicers the N
table, both from one DC solve of the DACs and one bisection run of the StrongARM (`meas_slicer`). The
error threshold takes the P table for codes 0..63 (the same DAC and unit) and, above, a monotone cubic in
code through codes 48..63 and the measured codes 128, 192 and 255. The trim step of every slicer is
(trim_pos + trim_neg) / 126.

**The blocks bench** (`benches/blocks.py`) measures everything itself at its corner and calls the same
functions:

| entry | from |
|---|---|
| `pad<c>.pulse_mv`, `chain<c>.*` | `meas_rx.measure`: the driver and channel as a Thevenin source at the pads (no transistors, on the lane's 50 MHz grid), and the whole rx behind the bench driver at each code, clocks stopped and taps at 0 as in the lane's pulse run (30 points a decade, one ngspice session a code): its input impedance and each summer output over the pads. The AC runs leave out what stands still with the clocks, the demux, and take the threshold DACs as sources at their levels in the whole rx's operating point (doc/design-notes.md, Lane and benches, item 29). The pads see the source's open-circuit voltage divided between the two impedances. The files `pulse_ac<c>.txt` hold the lane's format, so `chain_fits` reads them unchanged. |
| `h1.s<k>p_mv`, `h1.s<k>n_mv` | `meas_slicer.measure`: the P slicers' table and the N slicers' own |
| `err_thr_mv` | `meas_slicer.err_table`: the error slicer as rx has it (`benches/errslice_dac.sp`), its threshold nodes at code 0 and at each bit alone, the table the code-0 level plus the steps of the bits set, through the StrongARM's trip curve. A stuck or crossed bit of the error DAC moves it. |
| `tap.h2_mv`, `tap.h3_mv` | `meas_summer.measure`, every signed code |
| `trim_step_mv` | (trim_pos + trim_neg) / 126 of the slicer part |
| `compression.*` | `meas_model.compression` at CTLE code 7 (the logic bench's code, and the rx part's operating point), through `fits.compression_fit` |
| `kick.*` | `meas_model.kickback` at the StrongARMs' aperture (`meas_slicer.aperture`) and at the codes the logic trains to at code 7 on the fit file without compression and kickback (a short `train` run, `fits_linear.txt`), through `fits.kick_fit` |

We measure the chain at the rx level rather than as a product of the block benches (channel, CTLE loaded
by its summers, summer) because the rx carries every load as the lane has it (the StrongARMs in their
stopped states, the DACs, the wires), its AC at three points is design review R9's figure anyway, and
with one operating point for all eight codes it costs little. At tt (commit 34b97b4) the rx pulses at
the slicer inputs agree with the lane's own pulse run
(`lane.pulse_ac`, since replaced by `meas_rx` in the lane too) within 0.03 % of the peak at five codes and within 0.13, 0.32 and 0.06 % at codes 0, 3
and 5, where the lane's run itself is off (doc/design-notes.md, Lane and benches, item 22); the rx AC of
all eight codes costs 21 CPU-s against the lane's 196, and 9 s in the blocks bench with the rx less what
stands still (build/dev/z-new-tt).

**Compression bench.** It hands over the large-signal transfer of the CTLE and summer chain as the lane's
signal sees it at the slicer inputs. One ngspice session holds the bench driver, the channel and the rx
at the CTLE code, clocks stopped as in the lane's AC run and taps at 0, less what stands still with the
clocks: the demux, and each StrongARM's threshold DACs, which are sources at their levels in the bench's
operating point behind the DACs' output resistance (rows within 0.011 mV of the whole rx's at tt and
ss_hot_rlo, doc/design-notes.md, Lane and benches, item 29). Its AC from the driver's sources to each
summer output (100 MHz to 100 GHz, at the operating point) gives the linear reference; a transient of the
lane's first 36 PRBS7 bits (seed `SEED_PRBS7_LANE`, the lane's 0.8 Vppd, then idle) gives the summer
outputs. Its operating point holds some latches at their balance, so before the first bit the phases run
one half period, ck0 and ck90 evaluating while ck180 and ck270 reset, and then stop again: every
StrongARM, SR latch and mux-latch is written by a decision on the inputs at rest, and the bench fails
unless every SR latch stands decided when the signal arrives. The first 36 bits hold PRBS7's longest
runs, seven ones and six zeros, so the samples reach the lane's largest levels. At each bit's sampling
instant (its centre at the source plus the peak of the mean pulse over the four slices) and 2 and 4 ps
either side, each slice gives a row: the same bits through the AC response (the model's linear sample, in
the chain's own gain) and the transient's summer output, each less its level at rest (where the quiet
span below begins). That is 720 rows between about half the largest level and the largest (0.54 at tt);
an open eye puts none near zero.

The bench fails on a bad read: a wrong AC grid, a waveform that is short or not finite, a summer output
more than 1 mV off its level at rest over the 100 ps before the first bit's precursors arrive (a time
step's ringing at the source's first edge, up to 1.7 mV at ss_cold, has died out by then), or any row
whose output has the other sign than its linear sample or lies outside 0.3 to 1.3 times it. The transient takes the lane's 2 ps largest step
(4 ps moved rows on the steepest edges by up to 0.5 %). The AC reference agrees with a transient of the
same bits at an eighth of the amplitude, times eight, within 2 % at every sampling instant (tt, a dev
run), which is that transient's own numerical error times eight; the AC costs a twentieth as much. The
operating point comes first, in a session of its own with the DACs, from the guesses given (default: the
latch guesses); the AC and the transient start from all of it.

`fits.py` fits the two-parameter Rapp curve above by least squares and prints the knee, the order, the
slope and the worst error as a share of the largest output. A table with rows within 10 % of the range
around zero (a sweep through zero) is first divided by its own slope there; a table with none, as this
bench's, is in the chain's small-signal gain already, and its slope is 1.

We read the compression on the lane's own signal because the chain's DC transfer, which the first
bench swept, is not what its signal sees. The CTLE's gain at 8 GHz is three times its DC gain (rx_peak_db
9.3 dB at tt), so a DC input reaches the lane's summer levels only with the CTLE's input pair driven far
harder (520 mV at the pads for 300 mV at a summer, against at most 330 mV in the lane), while at 8 GHz
the zero's capacitors take away the pair's degeneration and the pair compresses at a smaller input. The
two nearly cancel at the top of the lane's levels at tt, and not elsewhere (Results, and
doc/design-notes.md, Model, item 9). Its two ngspice runs take 30 s at tt from the rx part's operating point
(the blocks bench, build/dev/z-new-tt), against 78 s with the whole rx (build/dev/base-tt, commit
654065f). A lane runs it at the CTLE code its pulse's
ISI-only eye prefers, from the operating point of its whole deck (driver, channel and rx). The fit file
carries that one curve for every CTLE code. On the lane's signal the curve depends on the code, since the
zero's capacitors set how much of the input pair's degeneration the signal sees; the blocks bench reads it
at code 7, and the model chooses codes 5 to 7. How far the curve moves between codes has not been
measured.

**Kickback bench** (`meas_model.kickback`). It hands over, per slice, what the StrongARMs' clocking does to
the summer output at their aperture: one slice as `slice.sp` builds it (summer, P and N StrongARMs with
their threshold and trim DACs at the lane's codes, the mux-latch; the DACs, whose codes are static, as
sources at their levels in the deck's operating point, which a run of its own finds first with them),
slice 0 also with the error slicer and
rx's 1 fF of wire on its summer's outputs; the bias block as built; the summer's input a differential
source behind the CTLE's output resistance (295 ohm x rscale a side) about 5/7 vdd; the slice's phase from
the bench clock driver through its clock buffer, with rx's wire and the demux's capture pins on it; the
decisions d[n-1], d[n-2], d[n-3] held at 1. Four input levels (-270, -90, +90, +270 mV at the summer's
input): per level the summer's output with the clock stopped (a DC sweep, `static_mv`) and, with the clock
running and the level applied one cycle at a time, at the buffered clock's rising crossing plus the
measured aperture (`aperture_mv`). Slices 1, 2 and 3 are one subcircuit with one load, so slice 1's run
stands for the three. `fits.py` fits a line `aperture = G static + O` per slice and prints G and the worst
residual. 8 s at tt for the two slices, four ngspice runs (build/dev/z-new-tt), against 19 s with the
DACs in the benches (build/dev/base-tt, commit 654065f). The lane runs it at the codes its pulse gives (h1, h2 and h3
nearest the pulse at the ISI-only eye's instant, T at the cursor plus h1), since the trained codes come
only from the fit file it feeds.

A fit file may carry `compression = none` and `kick = none` (the stand-in files of the lane runs below);
a figure made from such a file says so.

## The chain fit

The chain is the ratio of each summer output's response to the pad's in the lane's AC run, so the
pad pulse through the fitted chain is the pulse at that slicer input. `fits.py` fits all four slices of a
code at once by vector fitting with shared poles, strictly proper (the chain rolls off), weighted by the
pad's spectrum times the driver's bit (the weight under which the least squares minimise the pulse's
error). Five poles and four zeros: the smallest order whose worst pulse error stays under 0.2 % of the
peak at every code. At tt on the lane of commit 73bf239 (build/lane-tt), four poles left 0.56 % at code 1
and 0.10 to 0.16 % at the others; five give 0.05 to 0.12 %; six 0.02 to 0.11 %. `fits.py` prints, per code,
the worst error of the model's own time-domain pulse (the pad pulse through the fitted chain, computed as
`model/src/chain.cpp` does) against the measured pulse at each slicer input, as a share of its peak:

| corner | run | chain_fit_err_pct, worst code | codes 0..7 |
|---|---|---|---|
| tt | build/lane-tt (commit 73bf239, `make lane`) | 0.125 (code 2) | 0.059 0.066 0.125 0.065 0.051 0.050 0.053 0.096 |

The model applies the chain in the time domain: each pole's state is advanced exactly over every 0.5 ps
step of the pad pulse, the input taken as linear between samples.

## The sampling instant

The model and the transistor lane sample at the same instant t_s, the eye centre of the pulse at the slicer
inputs: the middle of the horizontal opening of the ISI-only eye, with h1 speculated and h2 and h3
cancelled at the codes that the pulse asks for there. Both follow the lane's own equations (above), with
the compression f and the kick line G_k, O_k.

**What the pulse asks for.** A trained loop does not reach the pulse's linear h1. The error slicer's
loops put T+ and T- on the levels of the samples that follow a 1 and a 0, which lie at G f(c0 + h_1) + O
and G f(c0 - h_1) + O, and h1 is their half difference. The tap loops balance where a tap's sign moves
the samples at both levels by as much as the cursor does. Per slice, with h_m the pulse at t + m UI,

    h1 = G (f(c0 + h_1) - f(c0 - h_1)) / 2,
    t_m = (f(c0 + h_1 + h_m) - f(c0 + h_1 - h_m) + f(c0 - h_1 + h_m) - f(c0 - h_1 - h_m)) / 4,  m = 2, 3,

and the codes asked for are those nearest the mean of each over the four slices, in the mean of the
slicers' h1 tables and in the tap tables (`asked_codes` in `model/src/eye.cpp`). With no compression and
no kick these are the mean pulse's h_1, h_2 and h_3. The offsets O cancel in both.

**ISI-only eye** at instant t and codes (h1, h2, h3), per slice and then the worst slice: for every sign
of the three bits before the sampled one (a1, a2, a3 = +-1) and every other cursor at its worst,

    x1 = c0 + a1 h_1 + a2 h_2 + a3 h_3 - R,   x0 = -c0 + a1 h_1 + a2 h_2 + a3 h_3 + R,
    w = G (f(x) - a2 t2(h2) - a3 t3(h3)) + O,   R = sum over m not in {0, 1, 2, 3} of abs(h_m),

and the eye is the least w1 - thr(a1) less the largest w0 - thr(a1), thr = +h1_P(h1) after a 1 and
-h1_N(h1) after a 0: the eye of the worst-case pattern through the summer. With f(x) = x, G = 1 and O = 0
it is 2 c0 - 2 R' - abs(r1 - r0), R' = R + abs(h_2 - t_2) + abs(h_3 - t_3), r1 = h_1 - h1_P(h1),
r0 = h1_N(h1) - h_1, as before the compression was measured. Starting at the peak of the mean pulse over
the four slices, the model takes the codes asked for there, finds where the eye closes on either side at
those codes (0.25 ps steps, linear between), moves to the middle, and repeats until the codes no longer
change and the instant moves by less than 0.06 ps. `unaroll_model centre FITS --code C` prints it
(`instant_ps`, and `h1_code`, `h2_code`, `h3_code` asked for there); the lane places its clocks so that
each slicer's effective sampling instant (clock edge plus aperture) falls on it.

The test `asked_compressed` checks both on a pulse of known cursors through a known compression and
kick line: the asked values against the closed forms above, and the ISI-only eye against the model's
PRBS7 inner eye at the instant (PRBS7 holds every pattern of the pulse's six cursors) within 0.05 mV at
three h1 codes. The logic test `train_compressed` trains the logic on that pulse: it reaches h1 8, h2 6
and h3 -3, the codes asked for, where the linear pulse asks for 15, 10 and -5.

## Modes and reports

Every mode prints its figures as `name = number` on stdout and nothing else, all of them or none; a failed
run prints its reason on stderr and exits non-zero.

| mode | what it does | figures |
|---|---|---|
| `centre FITS --code C` | the sampling instant | `instant_ps`, `isi_eye_mv`, `isi_left_ps`, `isi_right_ps`, `h1_code`, `h2_code`, `h3_code` |
| `eye FITS --code C [--instant PS] [--h1 --h2 --h3]` | eye and bathtub at given codes, no logic | `eye_inner_mv`, the bathtub, `eye_width_ui` |
| `train FITS --code C [--instant PS]` | reset, training by the logic at one CTLE code (`--code reset`: no start written, so the logic trains at its control register's reset code), then 4,096 word clocks in TRAINED (`--settle-words`), then a PRBS check of 4,096 word clocks (`--check-words`) | `train_cycles` (only when TRAINED), `train_flags`, the codes, `bit_errors` and `bits_checked` (the model's own count), `prbs_locked`, `prbs_errors` (the logic's checker), the eye and the bathtub |
| `sweep FITS` | `train` at each of the eight CTLE codes, each at its own instant; the widest trained eye (`eye_width_ui`, then `eye_inner_mv`) chooses | `code<c>_...` per code, then the chosen code's figures under the plain names and `ctle_code` |
| `seeds FITS --code C --seeds N` | `train` at one code and its instant for the noise and jitter seeds 1 to N: seed n takes noise seed 1000 + n and jitter seed 2000 + n in place of the fit file's, with the settling and the PRBS check but no eye or bathtub | `seed<n>_...` per seed (as `train` prints them, less the eye); `seeds_trained`, `seeds_train_flags` (the total), `seeds_worst_train_cycles` (the longest, printed only when every seed trained), `seeds_worst_seed` (the first seed that did not train, else the longest), `seeds_prbs_locked`, `seeds_prbs_errors`, `seeds_bit_errors` |
| `replay FITS --code C --h1 --h2 --h3 --instant PS --bits ... --warmup N --nbits N [--thr N --trims N,...] [--against MV] [--samples FILE]` | the transistor lane's bits (idle before the first) and codes at its instant, with no noise, jitter or offset; the error threshold and the nine trims (s0p, s0n, ..., s3n, err) move only the decisions | `eye_inner_mv`, `eye_slice<k>_mv`, `eye_point_mv`, `bit_errors`; with `--against` the lane's `eye_inner_mv`, `model_err_pct` = 100 abs(model - lane) / lane; `--samples` writes each bit's slicer input at the instant |
| `bench FITS --lane-run DIR` | speed, with and without the logic | `model_bits_per_cpu_s`, `lane_cpu_s_per_bit`, `model_speedup` |

`train` and `sweep` take `--pattern` (`prbs31`, or `prbs7`), `--latency`, `--max-words`, `--trace FILE` (the
codes against word clocks) and `--bathtub FILE` (the bathtub as a table); `eye`, `replay`, `train` and
`sweep` take `--window` (the inner eye's window, 4 ps), and `eye`, `train` and `sweep` `--prbs31-bits`
(65,536). `train_flags` counts the raised `cal_fail` bits plus `adapt_fail`.

The lane bench runs the replay itself on its fit file (`RUN/model_replay.log`, the samples in
`RUN/model_samples.txt`): its bits, `warmup` and `nbits`, the codes the sweep trained, and as the instant its
own first clock edge plus the aperture less the bit's centre at the source (`t_first_ps + aperture_ps -
t_launch_first_ps`, all in `lane/meas.spec`), which differs from the model's instant by the lane's
`sample_offset_ps`.

## Eye figures

**Inner eye** (`eye_inner_mv`), the definition of `meas/src/eye.cpp`: for each slice, the slicer input
minus the selected threshold (+h1 of the P slicer after a 1 sent, -h1 of the N slicer after a 0, from the
h1 tables at the run's code), each bit taken at its worst over a window of +-2 ps around its sampling
instant (the lowest for a 1, the highest for a 0; `--window`, 4 ps by default as in the lane bench), and
the least gap between the 1s and the 0s; the worst slice. `eye_point_mv` is the same at the instant alone.
The slicer input is linear between the points of the pulses' 0.5 ps grid (every cursor lands on the grid at
the same offset, since the UI is 125 steps), so the model reads the window at its ends and at every grid
point between them, which gives its extremes exactly. After training the eye is taken at the trained codes
with no noise, jitter or offset, over four periods of PRBS7 (508 bits, every bit of the period at every
slice) and 65,536 bits of PRBS31; the lesser is `eye_inner_mv`. The model samples every slice at t_s + n UI:
it has no clock skew between the phases, which meas/ reads from the lane's own clock edges.

**Bathtub and horizontal eye** (`eye_width_ui`). For each sampling offset tau from the instant (0.5 ps
steps over +-0.5 UI), each bit's margin at the slicer that its previous bit selects is taken at the
trained codes with the run's offsets and trims and every earlier decision right (no error propagation).
Noise and jitter are Gaussian and extrapolated analytically:

    BER_k(tau) = mean over slice k's bits of Q(margin / sigma),  sigma^2 = sigma_n^2 + (slope sigma_j)^2

with sigma_n = 1 mV rms input-referred noise, sigma_j = 0.5 ps rms random jitter (the fit file's values)
and slope the slicer input's time derivative at that bit. The bathtub is the worst slice's BER against
tau; `eye_width_ui` is the width of the opening around tau = 0 where it stays at or below 1e-12 (edges
interpolated linearly in log10 BER), for PRBS7 (508 bits) and PRBS31 (65,536 bits), the lesser of the
two. It is an estimate: no deterministic jitter beyond the pattern's ISI, no sinusoidal jitter, no
crosstalk, and no error counted at 1e-12 (the model decides a few million bits a CPU-second). The bathtub
is printed as `bathtub_<pattern>_<m|p><ps>ps` (log10 BER at every 2 ps, floored at -40 where Q underflows)
with its edges `bathtub_<pattern>_left_ps` and `_right_ps`.

## Tests

`make model-test` (part of `make test`) runs ctest in `model/build`:

| test | known answer |
|---|---|
| `eye_known_isi` | cursors 3 / 100 / 30 / 10 / -5 / 2 mV (precursor, main, h1, h2, h3, h4) at h1 30 mV, taps 10 and -5 mV: inner eye 190 mV by the table path and by the replay; 150 mV with h2 of the wrong sign; 130 mV with h1 at 0; the replay's first samples from idle (97, -73, -123 mV) |
| `speculation_known` | h1 = 0.6 c0: inner eye 2 c0 and no decision error through the mux; the error bit on slice 0 alone, 1 above its signed threshold (shares 0.25 and 0.75 of ones at +70 and -70 mV) |
| `noise_sigma` | 1 and 2 mV rms measured back from the data slicers' and the error slicer's decisions with `cal` on, within 1 and 2 % |
| `jitter_sigma` | 0.5 and 1 ps rms measured back on a 2 mV/ps ramp, within 1 % |
| `chain_known` | one pole against its closed form (1e-12); a complex pair and a zero against a Runge-Kutta solution of the same ODE (1e-6); a repeated pole refused |
| `prbs_properties` | the first 64 bits of `benches/prbs.py`'s PRBS7 and PRBS31; period 127 with 64 ones; the PRBS31 recurrence over 100,000 bits; a zero seed refused |
| `bathtub_known` | a trapezoidal pulse: the 1e-12 edges at 31.25 - 7.0345 sigma / 2.5 ps, with noise alone and with noise and jitter, within 0.15 ps; its eye centre, opening and codes; the +-2 ps window on its ramp closes the eye by exactly 10 mV, by both paths |
| `summer_known` | compression at the knee, tap signs, the kick line, threshold senses of P, N, error slicer and trims |
| `asked_compressed` | a Rapp knee of 150 mV (order 1) and kick gains 0.9 to 0.6 on the pulse of `eye_known_isi`: h1, h2, h3 asked for against their closed forms (1e-6 mV) and codes; the ISI-only eye equal to the PRBS7 inner eye at h1 7, 15 and 0 (0.05 mV); with neither, the pulse's 30, 10, -5 mV |
| `fits_refused` | 21 broken fit files (missing, garbled, short, unknown, twice, unstable pole, ...) and a missing file, each refused |
| `command_eye_known`, `command_*_fails` | the command on the known pulse; on a missing and a garbled file it exits non-zero |
| `command_seeds_known` | `seeds --seeds 3` on the known pulse: each seed's training time, codes, error-slicer trim and bit errors equal those of `train` on the fit file with noise seed 1000 + n and jitter seed 2000 + n; the worst and its seed are the longest of the three |
| `fits_py_known` | `benches/fits.py`: a four-pole chain recovered to 1e-6, its zeros and gains; the time-domain chain; a Rapp curve and kick lines recovered; the error table; seven bad inputs refused |
| `train_known_codes` | the logic trains on the pulse of `eye_known_isi`: h1, h2, h3 within a code of 15, 10, -5, flags 0, its PRBS checker locked with no error |
| `train_compressed` | the same pulse through a Rapp knee of 150 mV (order 1) and a kick gain of 0.9: h1, h2, h3 within a code of the codes asked for, 8, 6, -3 |
| `error_threshold_reach` | c + h1 = 250 mV at the smallest h1 LSB of the corners (1.88 mV): trained, h1 within a code of 26.6 (design review R4) |
| `trim_known_offsets` | offsets of -30 to +30 mV on the nine slicers, each trimmed to within 1.5 mV (1 mV steps) |
| `cal_fail_out_of_reach` | 80 mV on s1N against a 63 mV reach: `cal_fail` = bit 3 alone |

Two mutation trials (dev scripts, not committed) planted one bug at a time in a copy of `model/src` and ran
ctest. Of 27 bugs in the lane, eye, chain, PRBS and fit reader (tap signs, mux and force selection, noise
and jitter doubled or dropped, trim and threshold senses, cursor direction, the sent bit off by one, the
error slicer on slice 1, kick and compression, the bathtub's sigma, the eye's threshold selection and
window, residue and zero signs, the first-order hold, the PRBS31 tap, unknown keys and unstable poles
taken), 26 failed a test; the 27th (idle before bit 0 read as ones) turned out to change nothing, as the
replay's sum never reaches a bit before 0, and the branch was taken out. Of 9 bugs in the harness (either
byte in the other's place, bytes swapped, error bit inverted, h2's sign, the trim index reversed, sign
bits ignored, twelve times the latency, `cal_fail` not read), all 9 failed a training test.

## Results

**The blocks bench at the five corners.** `signoff sim signoff/unaroll.toml blocks --corner C` (run
folders build/so/blocks-C; tt on commit 02515ad, the other corners on ceb56e3, whose compression bench
reads the same rows): the fit file of the bench's own block figures, with the compression read on the
lane's signal and the StrongARMs' kickback, and the logic trained at each CTLE code (PRBS31, L = 3), the
widest trained eye chosen. In every run the logic's PRBS checker locked with no error and the model
counted none of its own in 65,536 bits. f(300)/300 is the compression at 300 mV of linear sample, with
the DC fit of commit a5caef2 (below) beside it.

| corner | CTLE code | train_cycles | train_flags | h1, h2, h3, T codes | eye_inner_mv | eye_width_ui | compression knee (mV), order, fit error | f(300)/300 (DC) | kick gain s0, s1..s3 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 7 | 4208 | 0 | 8, -4, -1, 96 | 296.1 | 0.759 | 313, 1.46, 8.5 % | 0.805 (0.805) | 0.908, 0.924 |
| ss_hot | 6 | 4336 | 0 | 12, -2, -3, 100 | 273.8 | 0.771 | 291, 1.20, 8.4 % | 0.737 (0.767) | 0.926, 0.933 |
| ss_hot_rlo | 7 | 3709 | 0 | 14, -1, 1, 80 | 207.4 | 0.755 | 343, 1.04, 5.8 % | 0.763 (0.788) | 0.926, 0.933 |
| ss_cold | 6 | 6679 | 0 | 10, -8, -3, 116 | 350.6 | 0.749 | 345, 1.40, 7.8 % | 0.831 (0.855) | 0.916, 0.925 |
| ff_cold | 5 | 4490 | 0 | 7, -1, 2, 94 | 318.3 | 0.747 | 331, 1.40, 10.3 % | 0.817 (0.793) | 0.900, 0.916 |

Against the DC sweep the lane's signal sees less compression at tt and ff_cold below the top (0.963
against 0.944 of linear at 150 mV at tt) and more at the top at the slow corners (0.737 against 0.767 at
300 mV at ss_hot). Each bench run costs 185 to 240 CPU-s. At tt commit a1b0f07 gave the same figures
and fit file in 185 CPU-s, 57 of them for the compression (build/so/blocks-tt-2); on commit 02515ad the
compression's transient had taken 310 s from the rx part's nodes alone (470 for the bench). The fit's worst
error, 6 to 10 % of the largest output, is what a memoryless f cannot hold. At tt, near 275 mV of linear
sample, the ones inside PRBS7's run of seven come out at 0.81 to 0.83 of linear and the second one after
two zeros at 0.86; and slices 1 and 3, whose summers stand 5.8 mV off zero at rest with the clocks
stopped, compress their two polarities unequally, up to 4 % off slices 0 and 2. The rms error is 5.5 mV
at tt. Row ctle_code (stretch, at most 5) is met at ff_cold alone.

The model's trained h1 is no longer the pulse's linear h1: the logic puts T+ and T- on the compressed,
kicked levels, and h1 = (T+ - T-)/2 = G (f(c0 + h_1) - f(c0 - h_1))/2 (the sampling instant, above), 9
codes at tt where the linear pulse asks for 18 (`unaroll_model centre` on `tests/cases/fits_tt.txt` at
code 7, with and without its compression and kick lines).

**Noise and jitter seeds in the blocks bench** (design review R6). After the sweep the bench trains the
logic at the chosen CTLE code once more for each of 20 fixed seeds (`unaroll_model seeds FITS --code C
--seeds 20`: seed n takes noise seed 1000 + n and jitter seed 2000 + n), each run with its 4,096 word
clocks in TRAINED and its PRBS check but no eye or bathtub. It prints `train_cycles` as the worst of the
sweep's run at that code and the 20, `train_flags` as their total and `train_worst_seed` as the seed
that gave the worst (0: the sweep's own run, on the fit file's seeds), so that rows train_time and
train_flags judge the worst and the total; the sweep's own figure is `train_cycles_sweep`. A seed that
does not train leaves `train_cycles` unprinted and is named. (The table above has the sweep's own
figure, from before the seeds.) `python3 benches/unaroll.py blocks --corner
C --dir build/final/blocks-C` under `/usr/bin/time -v` on commit 3a9edb7 (the bench and model of commit
1749ac6), on cores shared with other simulations:

| corner | CTLE code | sweep's train_cycles | the 20 seeds' train_cycles | train_cycles (worst), seed | train_flags (total) | h1, h2, h3 over the seeds | eye_width_ui | bench CPU-s |
|---|---|---|---|---|---|---|---|---|
| tt | 7 | 4,720 | 4,208 to 7,421 | 7,421, seed 3 | 0 | 8 to 10, -5 to -4, -3 to 0 | 0.763 | 162 |
| ss_hot | 6 | 4,464 | 4,336 to 6,896 | 6,896, seed 8 | 0 | 12 to 14, -5 to -3, -3 to -1 | 0.770 | 164 |
| ss_hot_rlo | 7 | 3,670 | 3,683 to 6,397 | 6,397, seed 3 | 0 | 12 to 15, -1 to 0, 0 to 1 | 0.758 | 175 |
| ss_cold | 5 | 5,271 | 4,746 to 8,330 | 8,330, seed 20 | 0 | 10 to 12, -5 to -4, -2 to 1 | 0.745 | 151 |
| ff_cold | 5 | 4,490 | 4,490 to 7,178 | 7,178, seed 16 | 0 | 7, -1 to 0, 1 to 2 | 0.744 | 147 |

Every seed trained and locked the logic's PRBS checker with no error, and the model counted no wrong
decision of its own in the 20 x 65,536 bits of the checks. The 20 trainings cost 0.8 CPU-s at ss_hot_rlo
against 12.2 for the sweep (`/usr/bin/time -v unaroll_model seeds` and `sweep` on that run's fit file),
about 0.5 % of the bench: a training with its settling and check is 12,000 to 17,000 word clocks, and the
eye and bathtub, which the seeds leave out, are most of a sweep's cost. The bench took 147 to 175 CPU-s
(2.5 to 3.0 min of wall, two runs side by side), within what it took before the seeds (155 to 199 CPU-s;
166 at tt and at ss_hot_rlo on commit e893491, build/base), all five under the 3 CPU-min budget in these
runs; on a busier machine the same bench took up to 199 CPU-s (signoff/pending, blocks_cpu_budget). The
error threshold's LSB of these fit files (its table's slope over codes 0 to 63) is 2.13 mV at tt, 1.98 at
ss_hot, 1.96 at ss_hot_rlo, 1.99 at ss_cold and 2.30 at ff_cold; ss_hot_rlo's is the least (the logic
bench's case `error_threshold_reach`, doc/training.md).

**A planted circuit slip that only the model's rows see.** `tests/cases/model_termination_5_ohm.patch`
writes the pads' termination as 5 ohm a side where 50 was meant (`[[fault]]` model_termination_5_ohm,
`fails = "spec:train_flags"`). On a copy of commit 3a9edb7 in build/fault/term2 (`git archive`, `patch
-p1`), the blocks bench at tt (`python3 benches/unaroll.py blocks --corner tt --dir
build/fault/blocks-term2-tt`, 143 CPU-s) printed every block figure as the clean bench does (channel
loss 16.05 dB, ctle_peak_db 10.21, rx_peak_db 9.31, the slicer's and summer's figures unchanged, as the
channel bench has its own ends and the peaking is a ratio), but the pad pulses fell to about a fifth and
the logic ended in FAILED with `adapt_fail` at all eight CTLE codes: T+ and T- stayed under the least
data level (thr 16 and h1 3 at code 7). The bench printed train_flags = 1 and neither train_cycles nor
eye_width_ui. Row train_flags fails on that value. Row train_time finds no value: `signoff run
--only =spec --items=train_time` on a patched copy reported "5 of 5 runs gave no value", and in the CI run
of commit c8a7a42 (where the bench stopped instead) the fault check read a row without values as an error,
"no item of spec:train_time went from pass to fail". So the fault aims at train_flags. The clean bench at tt on the same commit (build/final/blocks-tt) printed
train_cycles = 7421 and eye_width_ui = 0.763. In CI the fault reruns the blocks bench on the patched
copy at each of the five corners of row train_flags: about 13 CPU-min (140 to 175 CPU-s a corner), and
as signoff gives each fault's run the cores divided by the number of faults (one of eight among six),
the five runs go one after another, about 14 min of wall beside the other faults, as
r6_stuck_threshold_bit's do. Scaling the pad pulses of each corner's fit file of the runs above by 0.18
(below), the slip leaves ss_hot, ss_cold and ff_cold trained; tt and ss_hot_rlo catch it.

We looked for a slip that moves eye_width itself below its 0.3 UI and found none among the blocks that the
model fits: the horizontal eye stays near 0.7 UI until the logic stops training. Dev runs of the sweep on
`tests/cases/fits_tt.txt` with one part of the fit file changed (scripts in build/dev, not committed): the
h1 tables times 3 gave 0.765 UI and times 6 0.697 (the logic's h1 comes from the error DAC, so only a
ratio of the two DACs moves the eye); times 10 trained with the eye closed (0 UI, 5.8 mV), a ratio that no
single slip gives the two DACs, which share thrdac_network and whose h1 code can reach at most two bits
higher on its rails (times 4); times 16 trained no code. The chain's gain times 0.3 gave 0.756 UI, times
0.2 trained no code (the least data level); the pad pulses times 0.18 (the slip above, on the five fit
files of the seeds' runs) trained no code at tt and ss_hot_rlo and gave 0.72 UI at the other three; the
compression's knee times 0.2 gave 0.754 UI; an added real pole at 4, 2, 1.7 and 1.5 GHz gave 0.747, 0.607,
0.496 and 0.300 UI, and at 1.3 GHz the ISI-only eye closed at every code and the model found no instant.
An inverted tap (h2's or h3's table negated) trained no code on any of the five fit files of the seeds'
runs: the tap's loop runs to its rail. Two slips in the summer, tried on copies at tt, stopped the
summer's own benches before the model: tap 2's sign switches swapped (the tap settling deck's measures
found no edge) and its degeneration resistor at ten times its value (the AC deck's -3 dB measure found
none); a crash is no catch, so neither is planted. Row train_time cannot catch a slow training by its
figure either: the logic's time-outs end every run in FAILED within about 44,100 word clocks, under the
row's 50,000.

**Agreement with the transistor lane** (row model_agreement, at most 20 % at every corner). The lane bench
makes the comparison itself (`benches/lane.py`, steps 3 to 7): it writes the corner's fit file from its own
block figures, pulses, compression and kickback, trains the logic on it at each CTLE code (`sweep`), runs
the 560-bit transistor lane on the codes the logic found at the chosen code with its phases placed on the
model's instant, and replays the same bits on the same codes at the lane's own instant (its first buffered
clock edge plus the aperture), with no noise, jitter or offset. Both eyes are the inner eye of meas/ over
the +-2 ps window, 508 bits judged. `python3 benches/unaroll.py lane --corner C --dir RUN` under
`/usr/bin/time -v` (the bench's own command, which `signoff sim ... lane` runs; CPU is the whole bench,
user plus system, on cores shared with other simulations); the nine trims are in each run's figures
(`trim_<slicer>_code`, 0 to 3):

| corner | run (commit) | CTLE; h1, h2, h3; T | instant, model / lane (ps) | lane eye_inner / point (mV) | model eye_inner / point (mV) | model_err_pct | bit_errors | CPU-min |
|---|---|---|---|---|---|---|---|---|
| tt | build/so/lane3-tt (70329b4) | 7; 8, -4, -1; 96 | 467.10 / 467.79 | 313.7 / 317.7 | 329.8 / 335.3 | 5.1 | 0 / 508 | 17.1 |
| ss_hot | build/so/lane2-ss_hot (70329b4) | 6; 12, -3, -3; 100 | 473.52 / 474.28 | 275.5 / 276.4 | 303.3 / 306.6 | 10.1 | 0 / 508 | 16.1 |
| ss_hot_rlo | build/so/lane2-ss_hot_rlo (70329b4) | 7; 13, 0, 0; 80 | 469.14 / 469.90 | 213.0 / 218.0 | 224.9 / 230.7 | 5.6 | 0 / 508 | 16.8 |
| ss_cold | build/so/lane2-ss_cold (70329b4) | 5; 10, -5, -1; 112 | 469.59 / 470.11 | 326.0 / 335.9 | 365.4 / 371.2 | 12.1 | 0 / 508 | 17.2 |
| ff_cold | build/so/lane2-ff_cold (70329b4) | 5; 8, -1, 2; 95 | 465.88 / 467.02 | 324.0 / 335.8 | 363.2 / 369.2 | 12.1 | 0 / 508 | 20.3 |

The same runs' other figures: the worst-case-pattern eye of the chosen code's pulse at the lane's codes
(`eye_worst_mv`), the capture slack, latency, energy, handover window and tap-2 loop, the error slicer's
crossings in the checked bits and its bits read 1 by the demux, and the model's own inner eye after
training (PRBS7 and PRBS31, the lesser):

| corner | eye_worst_mv | capture_slack_ps | latency_ui | energy_pj | handover_slack_ps | tap2_loop_ps | e: crossings, bits at 1 | model eye_inner_mv (trained) |
|---|---|---|---|---|---|---|---|---|
| tt | 313.3 | 59.4 | 9.48 | 0.200 | 226.1 | 65.3 | 20, 13 of 142 | 296.4 |
| ss_hot | 274.8 | 37.4 | 9.71 | 0.159 | 218.9 | 83.3 | 10, 8 of 144 | 276.8 |
| ss_hot_rlo | 202.0 | 37.1 | 9.65 | 0.211 | 218.9 | 80.4 | 24, 17 of 144 | 201.9 |
| ss_cold | 335.4 | 45.6 | 9.61 | 0.146 | 219.5 | 77.3 | 24, 18 of 144 | 326.7 |
| ff_cold | 341.9 | 72.4 | 9.38 | 0.199 | 230.3 | 61.1 | 32, 24 of 142 | 323.0 |

Every corner meets the row, with 5.1 to 12.1 %, and the model reads high at every corner. The lane at
ff_cold took 20.3 CPU-min against the 18 a lane may take, on a machine busy with other simulations, and 18.8
in a second run of commit 345b95f on a quieter one (build/so/lane3-ff_cold, the same figures): its transient
needs 5 % more Newton iterations than tt's (57,339 against 54,501). At tt (build/so/lane3-tt) a regression
of the lane's slicer inputs at each bit's instant on the model's samples (`RUN/model_samples.txt`) has slope
1.01 and 11 mV rms residual: the gain is right, and the lane's levels spread wider than the model's, so its
eye is smaller. A line in the bits around each bit takes 2 mV of the residual: the lane's taps 2 and 3 take
3.3 and 4.1 mV more than the model's tap tables at their codes (-4 and -1). What is left, 9 mV rms, is
largest at slice 2 (12 mV) and is no linear ISI: timing or memory of the chain that a memoryless compression
does not hold. Before the compression and kickback benches the small-signal model read 40 % high at tt and
35 % at ss_hot_rlo (doc/design-notes.md, Model, item 5).

The rest of this section is from the model (no transistor figure but the lane's, named as such), on fit files
with `compression = none` and `kick = none`, made before the compression and kickback benches were built,
so the model's chain there is the small-signal one. The fit files came from the lane runs named, through
`benches/fits.py`; their slicer and tap tables were read from those runs' own `h1/` and `taps/` logs, and
the error-threshold points (252.7, 359.4, 459.8 mV at codes 128, 192, 255) and the trim reach (59.8 mV both
ways) from the slicer's tt figures of its round-2 notes (`doc/notes/slicer.md`), because the lane bench
measures neither.

**Training at each CTLE code**, tt, `make model-plots` (the sweep on `build/lane-tt/fits.txt`, from the
lane run `build/lane-tt` of `make lane` on commit 73bf239; figures in `build/model-tt/figures.txt`), the
logic of commit defa813, L = 3, PRBS31:

| CTLE code | instant (ps) | train_cycles | train_flags | eye_inner_mv | eye_width_ui |
|---|---|---|---|---|---|
| 0 | 470.88 | 7011 | 0 | 76.5 | 0.475 |
| 1 | 466.38 | 6883 | 0 | 124.2 | 0.581 |
| 2 | 465.44 | 6883 | 0 | 157.5 | 0.644 |
| 3 | 465.25 | 6883 | 0 | 203.7 | 0.689 |
| 4 | 465.48 | 4707 | 0 | 243.2 | 0.720 |
| 5 | 465.49 | 6883 | 0 | 280.7 | 0.747 |
| 6 | 465.71 | 5347 | 0 | 301.4 | 0.760 |
| 7 | 466.24 | 6627 | 0 | 332.2 | 0.767 |

The widest trained eye is at code 7, the top code, at tt as at ss_hot_rlo below: on this chain the top codes
still add peaking that pays for itself, so an eye-maximising choice lands on the top code. At code 7 the logic
found h1 22, h2 -5, h3 -2 and T toggling between its two levels, T+ 132 and T- 88 codes; the lane's pulse asks
for h2 -8 and h3 -3, and the three codes short of it cost 9 mV of inner eye (341.5 mV at -8 and -3 against
332.2 mV, `unaroll_model eye`), a loop that stops inside its dead zone. In the 4,096 word clocks after TRAINED
plus 4,096 more the logic's PRBS31 checker locked and counted no error, and the model counted none of its own
in 65,536 bits. Inner eye 352.7 mV (PRBS7) and 332.2 mV (PRBS31), 345.9 mV at the instant alone; horizontal
eye at 1e-12, with 1 mV rms noise and 0.5 ps rms jitter, 0.804 UI (PRBS7) and 0.767 UI (PRBS31, -24.6 to +23.4
ps). The sweep took 10 CPU-s. Plots: `doc/plots/model_bathtub_tt.png`, `doc/plots/model_training_tt.png` (same
run).

**Training at ss_hot_rlo** (least gain and peaking), the same on `build/lane-ss_hot_rlo/fits.txt` (the lane
run `build/lane-ss_hot_rlo` of `make lane CORNER=ss_hot_rlo` on this branch after the merge of 02865db, with
the blocks of commit 73bf239; error-threshold points
239.6, 346.1, 445.2 mV and trim reach 57.9 mV from the slicer notes at that corner), `make model-plots
CORNER=ss_hot_rlo FITS=build/lane-ss_hot_rlo/fits.txt` (figures in `build/model-ss_hot_rlo/figures.txt`):

| CTLE code | instant (ps) | train_cycles | train_flags | eye_inner_mv | eye_width_ui |
|---|---|---|---|---|---|
| 0 | 471.88 | 4336 | 0 | 54.3 | 0.482 |
| 1 | 468.81 | 4592 | 0 | 73.8 | 0.570 |
| 2 | 468.05 | 4592 | 0 | 94.3 | 0.626 |
| 3 | 467.73 | 4592 | 0 | 112.4 | 0.665 |
| 4 | 467.39 | 4592 | 0 | 137.6 | 0.694 |
| 5 | 467.58 | 4592 | 0 | 158.3 | 0.723 |
| 6 | 468.18 | 4592 | 0 | 169.1 | 0.744 |
| 7 | 468.54 | 3824 | 0 | 188.3 | 0.761 |

Code 7 again: h1 19, h2 0, h3 0, no error in the PRBS check; inner eye 205.3 mV (PRBS7) and 188.3 mV
(PRBS31), horizontal eye 0.805 and 0.761 UI. The chain fit's worst pulse error at this corner is 0.080 %
(code 3).

**Noise seeds** (design review R6; the first dev run, before the blocks bench ran the seeds above):
twenty runs of `train` at code 7 with the noise and jitter seeds
1001..1020 and 2001..2020 (appended to copies of the fit file; `build/seeds/run.sh`, results in
`build/seeds/`; PRBS31 of the eye and bathtub shortened to 4,096 bits): at ss_hot_rlo every run trained,
in 3,798 to 5,872 word clocks, with no flag, h1 18 to 20, h2 and h3 0 or -1, and no error in the PRBS
check; at tt every run trained in 6,384 to 7,408 word clocks with no flag, h1 22.

**Speed**, `make bench-model` (200,000 word clocks, 3.2 Mbit, PRBS31 at CTLE code 5, on this machine's cores
shared with other simulations): 4.7 to 7.9 Mbit a CPU-second with the logic over four runs, 7.4 to 8.4
without it. The transistor lane run `build/lane-tt` took 1,316 CPU-s for its 560 bits, 2.35 CPU-s a bit
(`/usr/bin/time -v make lane`, the whole bench: block figures, eight pulse runs and the transient; in
`build/lane-tt/time.txt`): the model runs about 10^7 times faster.
