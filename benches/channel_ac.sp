Unaroll channel: AC, pad to pad between 50 ohm ports, and from the bench driver's sources to the pads
* Figures: channel_loss_db (insertion loss at 8 GHz, positive dB), channel_loss_4g_db, channel_loss_16g_db.
* Data for benches/meas_channel.py: channel_ac.txt, the frequency and the complex differential transfers
* s21 (pad to pad) and hdrv (driver's open-circuit source to the receiver's pads, as in channel_pulse.sp).
* The grid, 0 to 200 GHz in 25 MHz steps, is the one the pulse check's inverse FFT needs (a 40 ns period).
.include header.spice
.include cells.spice
.include levels.spice

* (1) pad to pad: a 1 V differential source of 50 ohm per side, the channel, 50 ohm per side
Vap sap 0 dc 0 ac 0.5
Van san 0 dc 0 ac -0.5
Rap sap txa 50
Ran san txb 50
Xa txa txb rxa rxb channel
Rla rxa 0 50
Rlb rxb 0 50

* (2) as the pulse bench: the bench driver (50 ohm and 100 nF per side), the channel, 50 ohm per side
Vdp srcp 0 dc 0 ac 0.5
Vdn srcn 0 dc 0 ac -0.5
Xd srcp srcn txp txn driver
Xc txp txn rxp rxn channel
Rlp rxp 0 50
Rln rxn 0 50

.control
set num_threads=1
ac lin 8001 0 200G
let s21 = 2*(v(rxa)-v(rxb))
let hdrv = v(rxp)-v(rxn)
let il = -db(s21)
meas ac channel_loss_db find il at=8e9
meas ac channel_loss_4g_db find il at=4e9
meas ac channel_loss_16g_db find il at=16e9
wrdata channel_ac.txt s21 hdrv
.endc
.end
