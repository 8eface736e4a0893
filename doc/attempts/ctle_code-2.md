# ctle_code, attempt 2

- What changed from attempt 1: Rs 2150 ohm (ceiling 16 at tt), Cu 38 fF (the zero at 0.56 GHz at code 7),
  switches 36 fins per Cu, grounded. A second netlist with the same values and one floating switch per
  capacitor pair (the netlist of attempt 4's topology) gave the same code and widths at ss_hot_rlo.
- Figures (`python3 benches/unaroll.py blocks --corner C --dir build/dev/a2-blocks-C`; the floating
  switches in build/dev/a3-blocks-C, `--parts ctle,summer,slicer,rx,model`; netlists of commit e893491
  with these values, not committed):

| corner | code | peaking at code 7 (dB) | DC gain (dB) | eye width at codes 0..7 (UI; - did not train) | eye_inner at the code (mV) |
|---|---|---|---|---|---|
| tt | 3 | 16.61 | -9.74 | 0.502 0.688 0.740 0.749 - - - - | 162.2 |
| ss_hot | 3 | 15.71 | -9.80 | 0.506 0.692 0.735 0.741 0.731 0.707 0.679 0.652 | 190.9 |
| ss_hot_rlo | 4 | 13.29 | -9.13 | 0.481 0.638 0.697 0.739 0.757 0.755 0.751 0.746 | 136.1 |
| ss_hot_rlo, floating switches | 4 | 13.30 | -9.13 | 0.462 0.632 0.696 0.736 0.758 0.755 0.751 0.746 | 133.5 |
| ss_cold | - | 16.94 | -9.43 | the bench failed | - |
| ff_cold | 3 | 18.00 | -9.69 | 0.520 0.697 0.743 0.754 - - - - | 199.9 |

- The row held at the four corners that ran, ss_hot_rlo with 0.006 UI between code 4 and codes 6 and 7.
- Why it failed: at ss_cold the blocks bench stopped in its compression part, which runs the chain at
  code 7: 3 of 720 rows came out above 1.3 times their linear sample (1.335 at most; 1.340 with the
  floating switches), and the bench refuses such a table as not a compression. The rows are the last bits
  of PRBS7's runs of seven ones and six zeros, 2 to 4 ps late: at code 7 ss_cold is over-equalised (the
  codes above 3 do not train there), the linear pulse's precursor pulls those samples down to about
  100 mV, and the transistors clip the large transition that follows, so its precursor is smaller than
  the linear one. The part runs at code 7 whatever code the logic chooses (3 at ss_cold here).
