* bias (behavioural twin): same ports as spice/bias.sp, 20 uA from vdd into each iref pin, at every corner.
.subckt bias ictle isum0 isum1 isum2 isum3 vdd vss
Ictle vdd ictle 20u
Isum0 vdd isum0 20u
Isum1 vdd isum1 20u
Isum2 vdd isum2 20u
Isum3 vdd isum3 20u
.ends bias
