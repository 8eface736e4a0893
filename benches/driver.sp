* Unaroll bench driver: the far end of the channel, a 0.8 Vppd NRZ source of 50 ohm per side, AC coupled.
* Its PWL sources (srcp, srcn: open-circuit voltage, +-0.4 V per side) are written into each bench deck by
* benches/prbs.py. Bench parts: fixed values, no rscale/cscale spread.
.subckt driver srcp srcn txp txn
Rsp srcp ap 50             $ source resistance, true side: back-terminates the 50 ohm line
Ccp ap txp 100n            $ coupling capacitor: corner 1/(2 pi 100n 100) = 16 kHz, droop 0.4 % over 40 ns
Rsn srcn an 50             $ source resistance, complement side
Ccn an txn 100n            $ coupling capacitor, complement side
.ends driver
