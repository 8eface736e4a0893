# Unaroll datasheet

16 Gb/s NRZ receiver slice, ASAP7 predictive FinFET kit, 0.7 V. Pre-layout: every figure below is from
the transistor schematic (hand-written SPICE, ngspice 45, BSIM-CMG), marked "schematic"; no figure is
from the model yet (the model is not built). Ports and codes: `docs/interfaces.md`; the training rules
for the logic: `docs/training.md`.

## Operating conditions and corners

| corner | devices | vdd (V) | temp (C) | rscale | cscale | what it stresses |
|---|---|---|---|---|---|---|
| tt | tt | 0.700 | 25 | 1.0 | 1.0 | typical |
| ss_hot | ss | 0.665 | 105 | 1.2 | 1.1 | least analog bandwidth |
| ss_hot_rlo | ss | 0.665 | 105 | 0.8 | 1.1 | least gain and peaking |
| ss_cold | ss | 0.665 | 0 | 1.2 | 1.1 | slowest CMOS timing |
| ff_cold | ff | 0.735 | 0 | 1.2 | 0.9 | fastest CMOS (races, holds), most peaking |

The wire-load study runs the lane at ss_hot and ss_cold with every speculative wire load doubled
(pair_wire = 2). The channel (16 dB at 8 GHz), the bench driver (0.8 Vppd, 50 ohm, 20 ps edges, PRBS7 from
the seed named in `benches/prbs.py`) and the coupling capacitors have no spread.

## Bits simulated

Each lane run is one transistor transient of 560 bits of PRBS7 at 16 Gb/s through the channel: 40 bits of
warm-up, 508 bits checked for errors, eye, latency, capture slack and energy. One run at each of the five
corners, and two in the wire-load study: 3,920 bits in all, 3,556 of them checked. No error-rate figure
is extrapolated from these counts; the horizontal eye at 1e-12 belongs to the model (not built).

## Figures at every corner (schematic)

<!-- results: begin -->
(filled by benches/datasheet.py)
<!-- results: end -->

## Codes and sampling phase of the lane at tt

Chosen by the lane bench from the pulse response of driver, channel and rx (an AC run per CTLE code and
an inverse FFT), not by training (the training logic is not built): see `benches/lane.py`. The run named
in the README's results table prints them (`ctle_code`, `h1_code`, `h2_code`, `h3_code`,
`err_thr_code`, `sample_at_ps`).

## Power

Energy per bit is the lane's vdd current over the 508 checked bits, clock buffers included, the bench's
clock sources excluded, with the code inputs at 1 tied to vdd (their current counts).

## Not yet in this datasheet

Offset before and after trim (mismatch bench), training time and flags, horizontal eye at 1e-12 and
model agreement (model), the logic's figures and its flow: not built; listed in `signoff/pending`.
