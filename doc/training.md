# Training logic

The logic behind the demux runs on the 1 GHz word clock. It widens the demux's bytes to a 16-bit word,
calibrates the offset of every slicer, adapts the error threshold and the taps h1, h2 and h3 by sign-sign
LMS, keeps adapting once trained, checks PRBS7 and PRBS31, and holds the registers through which a host
or a bench sets and reads all of this. It is synthesisable SystemVerilog in `rtl/`, one module a file,
with one clock domain. This page is its design document: the ports, the training sequence and its timing,
the states and flags, the registers and the reasons for the choices. The register map itself is
`doc/registers.md`.

| file | module | what it does |
|---|---|---|
| `rtl/unaroll_logic.sv` | `unaroll_logic` | top: the blocks below, wired |
| `rtl/reset_sync.sv` | `reset_sync` | asserts reset at once, releases it on the second rising edge of clk |
| `rtl/word_capture.sv` | `word_capture` | 8:16, the earlier byte on clk's falling edge, the later one on its rising edge |
| `rtl/sequencer.sv` | `sequencer` | states, time-outs, flags, and the registers that drive every code to the lane |
| `rtl/trim_search.sv` | `trim_search` | the offset-trim search of the nine slicers |
| `rtl/lms_adapt.sv` | `lms_adapt` | sign-sign LMS of T+, T-, h1, h2 and h3 |
| `rtl/prbs_checker.sv` | `prbs_checker` | PRBS checker on the word (two instances: PRBS7 and PRBS31) |
| `rtl/registers.sv` | `registers` | the generated register block with its interface as plain ports |
| `rtl/regs.rdl` | | the registers, in SystemRDL |
| `rtl/unaroll_regs.sv`, `rtl/unaroll_regs_pkg.sv` | `unaroll_regs` | generated from `rtl/regs.rdl` by `make regs` (peakrdl-regblock, APB4) |

## Ports

This is the contract between `rtl/` and the model; the names are fixed.

| port | dir | width | meaning |
|---|---|---|---|
| `clk` | in | 1 | clkw, the 1 GHz word clock from the demux. clkw toggles on clkb's falling edge, where the demux's byte `q`/`eq` is stable, so the logic samples `q` and `eq` on both edges of `clk`: the byte taken on the falling edge is the earlier byte of the word, the byte on the rising edge the later one. |
| `rst_n` | in | 1 | asynchronous reset, active low, released synchronously inside the logic |
| `q` | in | 8 | demux byte; `q[0]` is the earliest bit (sampled by slice 0 on ck0), `q[k]` by slice k mod 4 |
| `eq` | in | 2 | error bits of the byte: `eq[0]` for the sample of `q[0]`, `eq[1]` for `q[4]` (the error slicer runs on phase 0 only); 1 = the sample lay above the error threshold T |
| APB4 slave | in/out | | `s_apb_psel`, `s_apb_penable`, `s_apb_pwrite`, `s_apb_paddr` (8), `s_apb_pwdata` (32), `s_apb_pstrb` (4), `s_apb_pprot` (3), `s_apb_pready`, `s_apb_prdata` (32), `s_apb_pslverr`, clocked by `clk` |
| `word` | out | 16 | the last 16 bits received, `word[0]` earliest |
| `eword` | out | 4 | their error bits (bits 0, 4, 8, 12 of the word) |
| `ctle` | out | 3 | CTLE code c2..c0 (a register, not adapted) |
| `cal` | out | 1 | 1: CTLE inputs off the pads, gates tied to vcm (calibration) |
| `frc`, `fsel` | out | 1, 1 | mux force: `frc` = 1 makes every slice's d show its P slicer (`fsel` = 1) or its N slicer (`fsel` = 0) |
| `h1` | out | 6 | h1 magnitude code (P slicers at +h1, N at -h1) |
| `h2`, `h3` | out | 6, 6 | taps, sign-magnitude: bit 5 = sign (1 = negative), bits 4..0 = magnitude |
| `thr` | out | 9 | error threshold T, sign-magnitude: bit 8 = sign, bits 7..0 = magnitude, in the same unit as h1 |
| `trim` | out | 9 x 7 | packed `logic [8:0][6:0]`; `trim[i][6]` = sign (1 = negative), `trim[i][5:0]` = magnitude; i = 0 s0P, 1 s0N, 2 s1P, 3 s1N, 4 s2P, 5 s2N, 6 s3P, 7 s3N, 8 error slicer |
| `trained`, `failed`, `los` | out | 1 each | sequencer state flags (also in the registers) |
| `cal_fail` | out | 9 | per slicer, same index as `trim` |
| `adapt_fail` | out | 1 | |

The codes to the lane (`ctle`, `cal`, `frc`, `fsel`, `h1`, `h2`, `h3`, `thr`, `trim`), `word`, `eword`,
`cal_fail` and `adapt_fail` come straight from flops clocked on the rising edge of `clk`. `trained`,
`failed` and `los` are decoded from the sequencer's state register, and the APB outputs from the register
block's flops.

The senses are those of the transistors:

- A slicer decides 1 when `v_in - thr_code*LSB - offset > 0`. A positive (sign 0) trim or threshold code
  raises that slicer's threshold, so it gives fewer ones. In calibration a majority of ones steps the
  trim code up.
- Slice k's P slicer decides against +h1 and its N slicer against -h1; its mux gives
  `d[n] = d[n-1] ? P : N` unless forced.
- The error slicer gives e = 1 when the summer-0 sample lies above T (T signed).
- The summer gives `A*x - t2*D2 - t3*D3`, with D = +1 when the decision was 1 and -1 when it was 0, and
  `t = (+1 for sign 0, -1 for sign 1) * magnitude * tap_LSB`. A positive h2 code cancels a positive
  post-cursor h2.
- h1 and T share one unit: the h1 code is (T+ - T-)/2 in codes, and the data level is (T+ + T-)/2.

## From bytes to words

The demux loads its byte register on clkb's rising edge, and q and eq change one flop delay later.
clkb's falling edge sits in the middle of the byte's 500 ps stable window, and clkw toggles there, so both
edges of `clk` fall mid-window. The lane measures that window at every corner (`handover_slack_ps`, row
`handover` of `signoff/unaroll.toml`); the logic's flow, when it is built, takes it as the input delay of
q and eq.

`word_capture` takes the earlier byte on the falling edge of `clk` and loads `word` and `eword` with both
bytes on the next rising edge. The falling-edge register feeds the word register with no logic between
them, because that path has half a word clock. A word leaves its register on the rising edge of `clk`
three quarters of a word clock after the demux loaded its earlier byte. Nothing in the logic depends on
which pair of bytes makes a word: bit j of the word always comes from slice j mod 4, and the checkers and
loops work on the stream.

## Training sequence

After reset the sequencer calibrates at once; with the reset values of the registers, training runs to
TRAINED without a register write. A write of 1 to `control.start` restarts it from calibration, clearing
the flags and the codes. The sequencer's states:

| state | code | cal | frc | fsel | h1, h2, h3, T | what happens | next |
|---|---|---|---|---|---|---|---|
| IDLE | 0 | manual | manual | manual | manual registers | codes from the manual registers | CAL_P on start, once `manual` is 0 |
| CAL_P | 1 | 1 | 1 | 1 | 0 | trim search of the four P slicers and the error slicer | CAL_N when they have settled; FAILED at the calibration time-out |
| CAL_N | 2 | 1 | 1 | 0 | 0 | trim search of the four N slicers, and of the error slicer if it has not settled | ADAPT when they have settled with no cal_fail, otherwise FAILED; FAILED at the time-out |
| ADAPT | 3 | 0 | 0 | 0 | adapted | LMS of T+, T-, h2 and h3, h1 from T+ and T- | TRAINED when done; FAILED with a code at its rail or at the adaptation time-out |
| TRAINED | 4 | 0 | 0 | 0 | adapted | LMS at a slower rate; los when the signal is gone | stays |
| FAILED | 5 | 0 | 0 | 0 | held | nothing | stays |

Setting `control.manual` sends the sequencer to IDLE from any state, and the lane's codes, cal, frc and
fsel then come from the manual registers. The flags:

| flag | raised when | cleared |
|---|---|---|
| `trained` | in TRAINED | on leaving it (start, manual) |
| `failed` | in FAILED | on leaving it |
| `cal_fail[i]` | slicer i's trim code sits at its rail (+-63) with the majority of its decisions still asking to go further, or slicer i has not settled at the calibration time-out | at start |
| `adapt_fail` | in ADAPT: a code at its rail, or the adaptation time-out (then FAILED); in TRAINED: a code at its rail (the state stays TRAINED) | at start |
| `los` | in TRAINED: the last window failed the N_MIN test or the least data level, so every code holds | when a window passes both |

The rails are T+ and T- at +-255, h1 at 63, h2 and h3 at +-31, and the trims at +-63. A failed
calibration always ends in FAILED, never TRAINED.

### Calibration

With cal on the CTLE's inputs are off the pads and each slicer sees only its offset and its threshold.
The muxes are forced, so that word bits k, k+4, k+8 and k+12 are slice k's P decisions in CAL_P and its
N decisions in CAL_N; the error bits carry the error slicer's decisions, with T = 0, in both states.
`trim_search` works in steps. A step discards `blank` words, counts each slicer's ones over the next four
words (16 decisions), and on the word after that moves every searched slicer's trim code by one: up for a
majority of ones, down for a majority of zeros, no move for a tie. A slicer has settled when its code has
turned back or tied twice; a slicer at its rail with the majority still asking to go further has settled
and failed. A step takes `blank` + 5 word clocks. A slicer needs at most 66 steps (63 to a rail and three to
settle), so the calibration takes at most 2 x 66 x 13 = 1,716 word clocks at the reset values, well
within its time-out. With offsets
of up to 20 mV and a 1.2 mV trim step the unit test calibrates in 483 to 500 word clocks. The settled
code lies within one step of balance, plus the noise's share.

### Adaptation

`lms_adapt` works in windows of two blocks of `block` word clocks. In the first block the error slicer
sits at T+, in the second at T-. In each block the first `blank` words and the last five words are not
used. From the others the engine takes each phase-0 sample (word bits 0, 4, 8 and 12) with d[n] = 1 and
d[n-1] = 1 in the T+ block, or d[n] = 1 and d[n-1] = 0 in the T- block. Each such qualifying sample adds

- sign(e) to the accumulator of its level (e = 1 counts +1, e = 0 counts -1),
- sign(e) D[n-2] to the h2 accumulator and sign(e) D[n-3] to the h3 accumulator,

and one to its level's count. The decisions d[n-1], d[n-2] and d[n-3] of word bit 0 come from the
previous word.

In the last five words of the T- block a three-stage pipeline works out the steps, and the codes change
on the last edge of the window, together with the switch back to T+. A level steps by one code where its
accumulator lies outside `dead_zones.threshold`, a tap where its accumulator lies outside
`dead_zones.tap`. A positive accumulator moves its code up: for a level because the samples lay above
it, for a tap because the samples rose with D[n-2] or D[n-3], which a larger positive tap code cancels.
Then h1 = (T+ - T- + 1)/2, rounded down and held within 0 to 63. Codes move only in windows with at least
`n_min` qualifying samples for T+ and for T-.

While T+ or T- first approaches its level, it steps by `rates.acquire_step` codes (4) instead of one,
until its first reversal. Both start from zero, so they climb together and h1 grows only once T- has
turned; a level that has turned moves by one code from then on.

**Where the loops settle.** The levels are those of the slicer input, which the chain has compressed and
the StrongARMs' kickback has scaled (doc/model.md, the lane bit by bit: w = G (f(x) - taps) + O). With
c0 and h_1 the pulse's cursor and first post-cursor at the instant, T+ settles on G f(c0 + h_1) + O and
T- on G f(c0 - h_1) + O, and the speculative threshold that a correct loop reaches is their midpoint

    h1 = (T+ - T-) / 2 = G (f(c0 + h_1) - f(c0 - h_1)) / 2,

not the pulse's linear h_1: on the fit files of the blocks bench the compression brings it from 18 codes to 9 at tt and from 30 to 11 at ss_hot (CTLE code 7). A tap settles where its
sign moves the samples at both levels by as much as its cursor does,
t = (f(c0 + h_1 + h_m) - f(c0 + h_1 - h_m) + f(c0 - h_1 + h_m) - f(c0 - h_1 - h_m)) / 4. These are the
codes "that the pulse asks for" in the logic bench's checks (the model's `asked_codes`, doc/model.md,
the sampling instant).

Adaptation is done after eight windows in a row that each pass the N_MIN test and the least data level
(T+ + T- at least twice `min_level`) and in which every loop is steady. A loop is steady when its
accumulator lies inside its dead zone, or when it steps back over its last step. The second case is a
level or tap between two codes with little noise: it steps to and fro and never stays inside the dead
zone (note 1 of the logic in `doc/design-notes.md`). The sequencer then enters TRAINED.

An idle far end sends zeros, so no sample qualifies; a far end sending 1010 gives phase 0 the same bit at
every sample, so at most one level qualifies. In both cases no window counts towards done, the codes hold,
and the adaptation time-out raises `adapt_fail` and ends in FAILED. A dead input whose decisions dither
at random gives T+ and T- near zero and fails the least data level in the same way.

### TRAINED

In TRAINED the loops run as in adaptation, with single-code steps, but a code moves only in every
`rates.trained_interval`-th window, and only when that window passes the N_MIN test and the least data
level on the codes it would set. A window that fails either test holds every code and raises `los`; the
next window that passes clears it. A far end that goes idle after training makes the unrolled pairs emit
1010 by themselves (with |x| much smaller than h1, d[n] = NOT d[n-1]); phase 0 then sees a constant bit,
T+ gets no sample, and `los` holds the codes, where T- alone would walk h1 to its rail. When data returns,
updates resume. A code that reaches its rail in TRAINED raises `adapt_fail` and the state stays TRAINED.

### Time to TRAINED

The sequencer can reach TRAINED only within the calibration time-out plus the adaptation time-out and a
few word clocks (about 44,100 word clocks at the reset values), so a trained lane meets the 50,000-word
row by construction. The working time is much shorter. With a 2 mV step and T+ up to 300 mV (150 codes),
T+ needs about 150/4 + 3 windows to find its level, and the done test eight more, about 49 windows or
6,300 word clocks; with the worst calibration that is about 8,000 word clocks. On the unit test's toy lane
(below) training took 5,361 word clocks with T+ at 85 codes and 9,060 with T+ at 194 codes.

## Loop latency and blanking

We call the lane's latency L the number of word clocks from the rising edge of `clk` at which a code
output changes to the first rising edge at which `word` holds only samples sliced with the new code. Both
engines discard the first `blank` words after each code or force change, counted from the change, and
need `blank` >= L + 1. The reset value, 8 words, covers L up to 7; the logic bench runs with L = 3 (3 word
clocks of error-bit latency).

## Design choices

- **Block length, 64 word clocks.** A block uses 64 - 8 - 5 = 51 words, and with PRBS data about a quarter
  of the four phase-0 samples of a word qualify for each level: about 51 samples per level per window, and
  about 100 for each tap. Longer blocks would average more noise per step but lengthen acquisition and the
  done test, which at this length take the time estimated above.
- **Dead zones, 24 samples for the levels and 16 for the taps.** At balance an accumulator of 51 samples
  has an rms of about 7, so a level's dead zone of 24 makes a false step about a three-sigma event and the
  done test is met in its eight windows. In return a level does not move until about three quarters of its
  samples lie on one side, which leaves it within about 0.6 sigma of the sample spread. A tap's
  accumulator of about 100 samples has an rms of about 10 at balance, and its dead zone of 16 makes a false
  step about a 1.6-sigma event; a false step is undone in a later window, and the done test counts a step
  back as steady. The taps need the smaller zone because their signal is weak: on the lane's pulse the
  uncancelled precursor (10 mV at slice 0 at tt) decides the sign of most error samples, so a residual
  h2 or h3 of a few millivolts moves only the samples near the level. With 32 the logic stopped h2 and h3
  at -5 to -7 and -2 to -3 where the tt pulse asks for -8 and -3; with 16 they reach -7 or -8 and -3
  (doc/design-notes.md, Logic, item 7).
- **Blanking, 8 word clocks.** It covers L up to 7, twice the lane's latency, for 8 of 64 words.
- **N_MIN, 16 samples.** It is a third of what PRBS data gives a level in a window, and many times what an
  idle or 1010 far end gives T+, which is none.
- **Least data level, 20 codes** (the code of about 40 mV at a 2 mV step).
- **Acquisition steps of 4 codes.** Single steps would take T+ 150 windows to 300 mV. Four-code steps end
  at the first reversal, so they cannot oscillate.
- **TRAINED update interval, 16 windows** (2,048 word clocks). The loops then follow temperature, which
  moves over milliseconds, while a burst of bad data moves a code at most one step.
- **Evaluation in the block tails.** The steps pass through three register stages (decisions, proposed
  codes, h1 and the level test) while the accumulators hold. No path goes from an accumulator to a code
  in one word clock, and the codes still change on the block boundary, where the blanking starts.

## Registers

The registers are 32 bits wide on the APB4 slave; `doc/registers.md` gives every field with its address
and reset value. A transfer is taken on `psel` and answered with `pready` in its access phase, with no wait
state. `pslverr` flags an address with no register and a write to a read-only one.

| register | fields | use |
|---|---|---|
| `control` | `start`, `manual`, `ctle` (5) | restart training; manual mode; the CTLE code |
| `timing` | `blank` (8), `block` (64) | blanking, and the block length of an adaptation window |
| `timeouts` | `calibrate` (4,096), `adapt` (40,000) | the two time-outs |
| `window_tests` | `n_min` (16), `min_level` (20) | N_MIN, and the least data level in threshold codes |
| `dead_zones` | `threshold` (24), `tap` (16) | dead zones in samples |
| `rates` | `trained_interval` (16), `acquire_step` (4) | windows between updates in TRAINED; the acquisition step |
| `status` | `state`, `trained`, `failed`, `los`, `adapt_fail`, `cal_fail` | the state code (table above) and the flags |
| `train_cycles` | `cycles` | word clocks from the start of training to TRAINED; it stops in TRAINED or FAILED |
| `taps`, `threshold` | `h1`, `h2`, `h3`; `thr` | the codes on the lane's ports |
| `levels` | `plus`, `minus` | T+ and T- |
| `trim[0..8]` | `code` | the trim codes on the ports |
| `prbs_control` | `select`, `clear` | which checker `prbs_status` and `prbs_errors` show (0 PRBS7); clear both counts |
| `prbs_status`, `prbs_errors` | `lock`; `count` | the selected checker's lock and error count |
| `manual_taps`, `manual_threshold`, `manual_trim[0..8]` | codes, `cal`, `frc`, `fsel` | the lane's inputs in manual mode |

Codes read back in the sign-magnitude form of the ports. The reset values are chosen so that training
runs with defaults; changing a register during training takes effect at once, so a host sets them before
a start.

## PRBS checkers

The checkers follow s[n] = s[n-7] xor s[n-6] (PRBS7) and s[n] = s[n-31] xor s[n-28] (PRBS31), as
`benches/prbs.py` generates them, not inverted. Both run all the time on the word stream. Unlocked, a
checker predicts each bit from the bits received before it, so it synchronises itself from any point of
the pattern. It locks after four words in a row that follow the recurrence from a history holding at least
one 1: an all-zero stream also follows the recurrence, and a checker seeded with zeros would predict zeros
forever. Locked, it predicts from its own predictions, so a wrong bit counts one error, not three as in a
self-synchronising count. The error count is the number of bits that differ from the prediction while
locked, in 32 bits, and stops at the top. The lock drops after 64 zeros in a row, which neither pattern
holds, or after eight words in a row that each hold an error (a slip or another pattern); the zeros that
drop it count as errors where the pattern had ones. A dropped lock is sought again from the received bits,
and zeros never lock.

## Verification

`make test` runs the logic's checks with the project's others:

| target | what it checks | result on this commit |
|---|---|---|
| `make lint` | Verilator 5.046 `--lint-only -Wall` on all of `rtl/` | clean; the waivers in `rtl/lint.vlt` cover only the generated register block, each with its reason |
| `make rtl-reset` | Icarus 13 reset test `tb/reset/reset_tb.sv`: no X or Z on any output with reset asserted and released with the clock stopped (at power-up, then stopped low and stopped high), and on both edges with the clock running, in reset and for about 5,000 word clocks after it with random bytes and register reads and writes | 10,079 checks passed, 0 failed |
| `make rtl-unit` | `tb/unit/prbs_tb.sv`: both checkers against a serial generator (lock, no errors in 2,000 words, six injected errors counted as six, clear, 64 zeros drop the lock and count, no lock on zeros, relock, slip) | 24 passed, 0 failed |
| | `tb/unit/training_tb.sv`: the whole logic on a toy lane (below) | 21 passed, 0 failed |
| `make regs-check` | the committed register block and map are what `rtl/regs.rdl` gives | no difference |

Icarus 13 cannot read the unpacked structs of the generated register block, so `make rtl-reset` and
`make rtl-unit` have Yosys (`read_slang`) write `rtl/registers.sv` with the generated block as plain
Verilog, and simulate the hand-written modules as they are. Icarus prints a "sorry" for each always_comb
that reads constant bit selects (it makes the block sensitive to the whole vector, which changes no
result); the targets fail on any other message.

The toy lane of `tb/unit/training_tb.sv` is a test of the logic, not a model of the receiver. It sends
PRBS7 through a pulse of 120 mV cursor and 50, 15 and -6 mV post-cursors, with slicer offsets of up to
20 mV, 2 mV rms noise on each decision, a 2 mV threshold step, a 1.5 mV tap step, a 1.2 mV trim step and
L = 3. It checks that every residual offset is within two trim steps, that T+, T- and h1 land within two,
two and one codes of the pulse's values and the taps within one, that the PRBS7 checker locks with no
error, that an idle far end after TRAINED raises `los` and holds every code, that data again clears it,
that an idle far end and a 1010 far end end in FAILED with `adapt_fail` (with the adaptation time-out set
to 6,000 through the registers), and that a slicer 90 mV off ends in FAILED with its `cal_fail` bit. Its
pulse, steps and noise are parameters; runs with noise of 0.5, 1 and 5 mV, a 4 mV step, a 250 mV cursor at
a 1.6 mV step, and h1 above half the cursor each trained and passed (build/dev/sweep on commit 4fce2e2;
the runs are not part of `make test`).

Yosys reads and synthesises `rtl/` with `read_slang` (`synth -top unaroll_logic`) with no error, and the
slang front end reports no warning: 6,490 generic cells, 947 of them flops. After `synth -flatten` and `abc` on two-input gates, the
longest register-to-register path is 28 gates, from the adaptation timer through the next-state logic.
These commands are not committed; the logic's flow will time it at 1 GHz. Verilator also builds the top
as C++ (`verilator --cc --build -Wall rtl/lint.vlt`, the sources of `make lint`), as the logic bench does.

## The logic bench

The logic bench (`tb/logic/`, C++17) closes the logic's loops around the model of the lane. The
Verilated `rtl/` drives the lane's codes, the model's lane (`model/`, doc/model.md) slices the far end's
bits at those codes, and the decisions go back to the logic a word at a time, so that calibration,
adaptation, the loss-of-signal gate and the PRBS checkers run as they will on the transistors. It links
the model's own libraries, built from `model/` as they stand: `unaroll_lane` and `unaroll_logic` (the
Verilated logic with its driver of ports and APB4).

```
make logic-bench                            # builds build/logic-bench from source and runs every case
build/logic-bench/logic_bench --case NAME   # one case; --tt, --cold, --hot, --lsb FITS name other fit files
signoff sim signoff/unaroll.toml logic      # the same, as the sign-off runs it (bench logic)
```

**The loop** (`tb/logic/loop.cpp`). Each word clock the lane decides 16 bits at the codes that the
logic's ports showed after the last one; the word waits in a pipe of L - 1 words, so that the first word
sliced with a new code reaches the logic's word register L = 3 word clocks after the code changed (the
latency above); the logic takes the earlier byte on the falling edge of `clk` and the later one on the
rising edge, with one APB4 phase a word clock. Reset is held for 8 word clocks with data flowing, then a
write of `control.start` with the CTLE code restarts training. Every case runs at CTLE code 7 (the code
that the model's sweep chooses on the tt and ss_hot_rlo files of `tests/cases/`), samples at the instant
of the fit file's pulse (doc/model.md, the sampling instant), and takes the fit file's noise (1 mV rms), jitter (0.5 ps rms) and
seeds unless it says otherwise. The far end sends PRBS7, PRBS31, zeros or 1010. An idle far end sends
zeros through the AC coupling: its signal at the slicers falls as exp(-t/tau) to 0, after which the
unrolled pairs make their own decisions. For that the lane has one hook that the bench added to the
model, an input scale (`Lane::set_input_scale`, 1 unless the bench lowers it). The bench may insert
errors into a word between the lane and the logic, put another corner's lane in place of the running one
(on the same bit stream: the new lane's window is filled with the bits the old one held), and read every
qualifying sample's slicer input. The eye figures are the model's inner eye (PRBS7 and PRBS31, noise,
jitter and offsets left out, the +-2 ps window) at the codes on the ports.

**Cases.** Each prints one line, `case NAME: pass` or `case NAME: FAIL`, with each check, the figure
that decided it and its limit; a check that cannot be made (a missing fit file, an APB error) is a failed
check. Every limit is a count of word clocks or bits.

| case | what runs | checks |
|---|---|---|
| `word_pipeline` | the logic alone: one marked word (bytes 0xa5 then 0x3c, error bits 1 then 2) among zero words | the word holds the earlier byte low and its error bits, the next word is clean; gives `register_cycles` |
| `training_tt` | tt fits, PRBS31, training from reset, then 4,096 word clocks in TRAINED | TRAINED within 50,000 word clocks; no flag, never FAILED; h1 within one code of what the pulse asks for on the lane's equations (the code nearest the mean over the four slices of G (f(c0 + h_1) - f(c0 - h_1))/2 at the instant, above; as the model's sampling instant takes it); the inner eye open. It also prints h2 and h3 against the codes asked for, and T+ and T- against the medians of their qualifying samples |
| `latency3_noise` | design review R6: L = 3, noise 2 mV rms, four noise and jitter seeds | at each seed TRAINED with no flag, and T+, T- and h1 within a code of their values at TRAINED over the next 8,192 word clocks |
| `calibration_pair_20mv` | design review R3: offsets of +20 and -20 mV on every pair (the sign alternating from pair to pair), to the end of calibration | calibration ends with no `cal_fail`; every data slicer's residual (offset plus trim code times its step) within 8 mV |
| `calibration_out_of_reach` | s2P at -90 mV, beyond the trim's 63 steps (59.8 mV at tt) | `cal_fail` is s2P's bit alone; FAILED; TRAINED never seen |
| `idle_zeros` | the second review's S1: a far end of zeros from the start, the slicer inputs at 0 | `adapt_fail`; FAILED with no `cal_fail`; TRAINED never seen |
| `idle_1010` | S1: a far end sending 1010 at full swing | the same |
| `prbs_zeros` | manual mode with cal on and the P slicers forced at h1 code 63: every decision 0 | every word 0; neither checker locked in 512 back-to-back reads each; no error counted |
| `prbs7_errors`, `prbs31_errors` | training on that pattern, the checker selected and cleared, then 176 bits inverted in 64 words (1, 2, 3 or 5 bits in one word of every 16) | the checker locked; no decision error of the lane's own in the span; the count equals the bits inverted; still locked |
| `idle_after_trained` | design review C3: TRAINED, then the far end idle for 40,000 word clocks (tau 1,000 word clocks, shortened from the coupling's 50 us so that the bench stays short), then PRBS31 again for 40,000 | `los` raised and held through the idle; no code moves while `los` is high, and h1, T+ and T- within a code of their values before the idle; `los` cleared within 512 word clocks of the data's return, still TRAINED with no flag; the inner eye on the codes that data returns to, and 40,000 word clocks later, at least 95 % of the eye before the idle |
| `cold_to_hot` | S3: trained on the 0 C fits (ss_cold), then the 105 C lane (ss_hot, at its own instant) put in its place with the loops running for 100,000 word clocks; a second run trained on the 105 C fits from reset | still TRAINED with no flag; h1 within one code of what the 105 C pulse asks for; the inner eye at least 95 % of the eye trained at 105 C from reset (the eye on the frozen 0 C codes is printed too) |
| `error_threshold_reach` | design review R4: the fit file of the corner whose error threshold has the least LSB (ss_hot_rlo), its pad pulses scaled so that T+'s level on slice 0, G f(c0 + h_1) + O at the instant, is 250 mV; training from reset, then 4,096 word clocks in TRAINED | TRAINED with no flag; T+ below its rail and within two codes (the error table's local step) of the median of its qualifying samples; h1 within one code of what the pulse asks for. It also prints T- against its samples and the h1 that the medians give |
| `negative_first_post_cursor` | an over-equalised pulse: the tt pad pulses with far-end de-emphasis, p(t) - a p(t - UI), `a` found by bisection (30 halvings of 0 to 0.5) so that slice 0's first post-cursor c1 at the instant that the model finds on that pulse is -10 mV, which puts T- several error-DAC codes above T+; training from reset, then 4,096 word clocks in TRAINED | the pulse asks for h1 code 0; TRAINED within 50,000 word clocks with no flag, never FAILED; T- at least two codes above T+, so that (T+ - T- + 1)/2 is negative; h1 0, the rule's floor; the inner eye open. It also prints `a`, c0, c1 and T- less T+ on the lane's equations |
| `registers_reset` | after reset, every register of `rtl/regs.rdl` read (its table generated from the file by `tb/logic/regs_table.py` at build time) | each field with a reset value reads it; bits outside the fields read 0; status, taps, threshold and trim read the logic's ports; state 1 (calibration with P forced); levels, PRBS lock and count 0; train_cycles counting |
| `registers_access` | manual mode; every writable register written with three patterns; the manual codes; manual cleared, then start; an empty address and a read-only register | every write reads back (a singlepulse field reads 0); the manual codes on the ports and in taps, threshold and trim, state 0; state 0 after manual is cleared and 1 after start; `pslverr` on both |

**Figures.** `failures` is the number of failed checks, `scenarios` the number of cases run (rows
`logic_failures` and `logic_scenarios`). `register_cycles` (stretch row of the same name) counts word
clocks from the demux's edge that delivers a word's first byte to the 16-bit word at the logic's output,
as the logic's pipeline has it. The demux loads its byte on clkb's rising edge, and clk falls on clkb's
falling edge, a quarter of a word clock later: 0.25. From that falling edge, which takes the earlier byte,
the bench counts half word clocks in the Verilated logic until `word` and `eword` hold the marked word:
one, the rising edge that loads the word register. register_cycles = 0.25 + 1/2 = 0.75 word clocks, 12 UI,
the term that the goal `pad_to_word_ui` adds to the lane's latency.

**Fit files.** The bench reads `tests/cases/fits_tt.txt`, `fits_ss_cold.txt` (0 C), `fits_ss_hot.txt`
(105 C) and `fits_ss_hot_rlo.txt` (the least error-threshold LSB); a case whose file is missing fails.
They come from the blocks bench on commits 02515ad, ceb56e3 and e893491, before the CTLE's resize and
the later changes in `spice/`, so the bench trains the logic on a lane the design no longer has: at
code 7 h1 trains to 8 to 14 codes on these files (`unaroll_model train FITS --code 7` on commit 3ef40e9),
where the lanes of the CI run of commit 3d31c10 trained to 1 to 3 at their chosen codes (signoff/pending).

**Results.** On the fit files of the blocks bench (`tests/cases/fits_*.txt`, the runs named in their
first lines: commit 02515ad at tt, ceb56e3 at ss_cold and ss_hot, with the compression read on the
lane's signal), with `error_threshold_reach` on `fits_ss_hot_rlo.txt` (the blocks bench on commit e893491), the bench
of commit 4f03e88 (`build/logic-bench/logic_bench`, output in build/dev/logic.txt) printed failures = 0,
scenarios = 16, register_cycles = 0.75; the run took 1.5 CPU-s, the build about 70:

| case | result | figures |
|---|---|---|
| `word_pipeline` | pass | the word one half word clock after the falling edge that took its earlier byte; register_cycles 0.75 |
| `training_tt` | pass | TRAINED at 4,208 word clocks, no flag; h1 8 where the pulse asks for 9; h2 -4 and h3 -1 (asked: -5, -2); T+ 96 and T- 80, within 2.8 mV of their samples' medians; inner eye 296.1 mV |
| `latency3_noise` | pass | four seeds TRAINED at 4,208 to 7,037 word clocks, no flag, h1 8 or 10, no code moved by more than one in the next 8,192 |
| `calibration_pair_20mv` | pass | worst residual 2.03 mV (s0P); calibration over at word clock 632 |
| `calibration_out_of_reach` | pass | `cal_fail` 0x10 (s2P alone, against a reach of 62.9 mV); FAILED at word clock 917 |
| `idle_zeros`, `idle_1010` | pass | `adapt_fail`; FAILED at word clock 40,112 (the adaptation time-out); never TRAINED |
| `prbs_zeros` | pass | 2,056 words, all 0; no lock in 1,024 reads; no error counted |
| `prbs7_errors`, `prbs31_errors` | pass | 176 errors counted for 176 inserted; no decision error of the lane's own in 17,280 bits; lock held |
| `idle_after_trained` | pass | `los` 125 word clocks into the idle, held; no code moved; `los` cleared 187 word clocks after the data's return; inner eye 296.1 mV before, 296.1 mV on return, 305.4 mV 40,000 word clocks later |
| `cold_to_hot` | pass | h1 10 at ss_cold, then 11 at ss_hot (asked: 11); inner eye 276.7 mV with the loops running against 283.4 mV trained there from reset; 284.0 mV on the frozen codes |
| `error_threshold_reach` | pass | pulses times 2.269; T+ 124, 247.7 mV against its samples' median 250.1 mV (-1.2 codes); T- 100, 199.7 mV against 205.6 mV; h1 12 (23.71 mV) where the pulse asks for 11 (21.78 mV); TRAINED at 6,870 word clocks, no flag |
| `negative_first_post_cursor` | pass | de-emphasis a = 0.2085: c0 233.67 mV, c1 -10.00 mV; TRAINED at 6,256 word clocks, no flag; T+ 84 (182.2 mV), T- 89 (193.6 mV); h1 0 as asked; inner eye 301.4 mV |
| `registers_reset` | pass | 34 registers, 89 fields and spare ranges |
| `registers_access` | pass | 54 writes read back; manual codes on the ports and in the registers; states 0, 0, 1; `pslverr` both |

**The error threshold's reach** (design review R4, case `error_threshold_reach`). The corner comes
from the blocks bench's fit files: the error threshold's LSB (its table's slope over codes 0 to 63) is
2.13 mV at tt, 1.98 at ss_hot, 1.96 at ss_hot_rlo, 1.99 at ss_cold and 2.30 at ff_cold (doc/model.md,
the noise and jitter seeds, for the runs). At ss_hot_rlo a T+ of 250 mV takes code 124 of the error DAC,
whose local step there is 1.931 mV, and T- (200 mV) sits where the step is 1.980 mV, against the h1
tables' 1.96 mV. The logic's h1 = (T+ - T- + 1)/2 in error-DAC codes is then 12, 23.71 mV on the h1
tables, where the pulse asks for 21.78 mV (code 11): a code high, at the check's limit. Half the
difference of the samples' medians is 22.22 mV; the rest is T-, which stopped 5.9 mV (3 codes) below
its samples' median, against 2.4 mV for T+. The error DAC's table on these runs is closer to linear than
the slicer's earlier round found (-4.8 to -7.4 % at code 192, doc/notes/slicer.md): the blocks bench's
err_thr_inl192_pct is -0.7 to +2.5 % over the five corners and err_thr_inl255_pct -1.2 to -4.3 %
(against code 64's slope), so near 250 mV its step differs from the h1 LSB by 1.5 % and the open fault
of h1's arithmetic (doc/design-notes.md, Logic, item 8) costs under a code here. The model test of the
same name keeps a synthetic pulse at the 1.88 mV LSB of that earlier round.

The same logic and bench on the fit files of commit 5bfc4ab (compression from a DC sweep) failed
training_tt (h1 10 against 18) and cold_to_hot (h1 15 against 30): the checks took the pulse's linear h1
for what the logic must reach. With the references on the lane's equations, those files pass too (h1 10
against 9, 14 against 14; doc/design-notes.md, Model, item 9). The open fault of h1's arithmetic (Logic,
item 8: h1 in the error DAC's codes, from slice 0) stays; on these files it costs at most a code, within
the check's tolerance.

The planted fault `tests/cases/logic_h2_sign.patch`, applied to a copy of commit d87e116 (`git worktree`
in build/, `patch -p1`, `make logic-bench`), printed failures = 7, scenarios = 14 against 0 on the clean
copy: h2 ran to its rail (31) and adaptation ended in FAILED, so training_tt, latency3_noise, both PRBS
error cases, idle_after_trained and cold_to_hot failed; row logic_failures turns from pass to fail.

The bench's reach was tried on copies of the logic with one slip each (dev copies in `build/dev`, not
committed). The planted fault `tests/cases/logic_h2_sign.patch` (the h2 product's sign inverted) failed 8
checks on a copy of commit cb56d5b with the stand-in files (training, the latency case, both PRBS error cases, the
idle after TRAINED and cold_to_hot: h2 ran to its rail and adaptation ended in FAILED), against 1 without
it. On copies of commit 1fb378b's logic run with the bench of commit 8af1e1a, codes allowed to move in
TRAINED without the window tests failed `idle_after_trained` (h1 walked from
22 to 31 in the idle, and the eye on return fell to 206.2 mV); the PRBS lock allowed on an all-zero history
failed `prbs_zeros` (204 locks in 1,024 reads). A copy that samples from a block's first word, without
blanking, passed every case with the same codes and training time as without it: at L = 3 the stale error
bits are about 3 of the 51 samples of a level in a window, and with the dead zones they moved no code.

## Trim search in the mismatch bench

The mismatch bench (`benches/mismatch.py`, `doc/notes/mismatch.md`) trims every slicer by the rule of
`trim_search` above, run by the Verilated logic on a model of each seed's measured offsets. Its other rules:

- `delvtrand` at 12 mV / sqrt(nfin) sigma on every transistor of the CTLE, summers and slicers and of
  the threshold DACs (networks and code buffers) and trimdac, with fixed seeds.
- After trimming at h1 = 0, each slicer's threshold error is also measured at its trained h1 code (the
  lane's h1 code at that corner) and held to the same 8 mV as the offset row; the bench prints it as
  `thr_err_trained_mv`.
