* errslice: the error slicer on phase 0, a StrongARM at the error threshold T with its own trim
.subckt errslice inp inn ck e eb ts t7 t6 t5 t4 t3 t2 t1 t0 trs tr5 tr4 tr3 tr2 tr1 tr0 vdd vss
* the SR latch's set and reset inverters at 3/2 fins: this slicer's inputs sit at its threshold, and
* 3/5-fin inverters, half high at the StrongARM's balance, set and reset the latch together (runts)
xsa inp inn ck e eb thp thn vdd vss strongarm wire=1 wbn=3 wbp=2
xth ts t7 t6 t5 t4 t3 t2 t1 t0 vss thp thn vdd vss thrdac
xtr trs tr5 tr4 tr3 tr2 tr1 tr0 vss thp thn vdd vss trimdac
* the DACs are resistor networks that need no bias: their iref ports are tied to vss
Cw_thp thp vss {0.15f*cscale}
Cw_thn thn vss {0.15f*cscale}
* e runs to the demux, across the slices
Cw_e e vss {1f*cscale}
Cw_eb eb vss {1f*cscale}
.ends errslice
