* errslice: the error slicer of the Unaroll receiver, on phase 0.
*
* A StrongARM on its own branch of summer 0's output, at the error threshold T (8-bit thrdac, the same
* unit and mechanism as h1, so one code is one voltage in both) plus its own offset trim. Its SR latch
* holds e until the next phase-0 decision; the demux captures e 2 UI after its sample.
* It is not a speculative pair: its StrongARM keeps wire=1.
*
* Ports
*   inp inn        summer 0's output (wire in rx.sp)
*   ck             buffered phase-0 clock
*   e eb           error decision (1: the sample lies above T) and its complement; wire here
*   ts t7..t0      error threshold, sign + 8 bits
*   trs tr5..tr0   offset trim, sign + 6 bits
.subckt errslice inp inn ck e eb ts t7 t6 t5 t4 t3 t2 t1 t0 trs tr5 tr4 tr3 tr2 tr1 tr0 vdd vss
xsa inp inn ck e eb thp thn vdd vss strongarm wire=1
xth ts t7 t6 t5 t4 t3 t2 t1 t0 vss thp thn vdd vss thrdac
xtr trs tr5 tr4 tr3 tr2 tr1 tr0 vss thp thn vdd vss trimdac
* the DACs are resistor networks that need no bias: their iref ports are tied to vss
Cw_thp thp vss {0.15f*cscale}
Cw_thn thn vss {0.15f*cscale}
* e runs to the demux, across the slices
Cw_e e vss {1f*cscale}
Cw_eb eb vss {1f*cscale}
.ends errslice
