* thrdac: an 8-bit threshold DAC, one network on a code-buffer set of its own (doc/notes/slicer.md)
.subckt thrdac s b7 b6 b5 b4 b3 b2 b1 b0 iref thp thn vdd vss
xbuf b7 b6 b5 b4 b3 b2 b1 b0 o7 o6 o5 o4 o3 o2 o1 o0 p7 p6 p5 p4 p3 p2 p1 p0 vdd vss thrdac_buffers networks=1
xnet s o7 o6 o5 o4 o3 o2 o1 o0 p7 p6 p5 p4 p3 p2 p1 p0 thp thn vdd vss thrdac_network

* iref is not used; a resistor to vss keeps the port defined if a bench leaves it open
Rir iref vss {10k*rscale}

* wires on the rails
Cw_o7 o7 vss {0.15f*cscale}
Cw_o6 o6 vss {0.15f*cscale}
Cw_o5 o5 vss {0.15f*cscale}
Cw_o4 o4 vss {0.15f*cscale}
Cw_o3 o3 vss {0.15f*cscale}
Cw_o2 o2 vss {0.15f*cscale}
Cw_o1 o1 vss {0.15f*cscale}
Cw_o0 o0 vss {0.15f*cscale}
Cw_p7 p7 vss {0.15f*cscale}
Cw_p6 p6 vss {0.15f*cscale}
Cw_p5 p5 vss {0.15f*cscale}
Cw_p4 p4 vss {0.15f*cscale}
Cw_p3 p3 vss {0.15f*cscale}
Cw_p2 p2 vss {0.15f*cscale}
Cw_p1 p1 vss {0.15f*cscale}
Cw_p0 p0 vss {0.15f*cscale}
.ends thrdac
