Unaroll channel: transient pulse response of one 62.5 ps bit, bench driver to the receiver's pads
* The driver (50 ohm and 100 nF per side) sends one bit of 0.8 Vppd NRZ amplitude (+-0.4 V per side open
* circuit) from idle; the receiver's pads are loaded by 50 ohm per side, as in channel_ac.sp circuit (2).
* Figure: pad_pulse_peak_mv (differential). Data for benches/meas_channel.py: channel_pulse.txt, time and
* v(rxp)-v(rxn). Time step at most 0.5 ps, half the lane's 1 ps, over 20 ns (the tail is < 0.1 % by then).
.include header.spice
.include cells.spice
.include levels.spice

* sources written by: python3 benches/prbs.py pulse --t-first 100
* bench driver sources: one 62.5 ps bit from idle at 100 ps, tanh edges of 16 ps (10-90 %), 0.4 V per side open circuit
bsrcp srcp 0 V = 0 + 0.5*(
+ +0.4*tanh((time-100.0000p)/7.2819p) -0.4*tanh((time-162.5000p)/7.2819p))
bsrcn srcn 0 V = 0 + 0.5*(
+ -0.4*tanh((time-100.0000p)/7.2819p) +0.4*tanh((time-162.5000p)/7.2819p))
Xd srcp srcn txp txn driver
Xc txp txn rxp rxn channel
Rlp rxp 0 50
Rln rxn 0 50

.control
set num_threads=1
tran 0.5p 20n 0 0.5p
let vpad = v(rxp)-v(rxn)
meas tran pad_pulse_peak max vpad
let pad_pulse_peak_mv = pad_pulse_peak*1000
echo "pad_pulse_peak_mv = $&pad_pulse_peak_mv"
wrdata channel_pulse.txt vpad
.endc
.end
