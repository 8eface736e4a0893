demux bench: a short functional run at 4 GHz phases, the demux's supply current
* The four phases are ideal 4 GHz sources with 18 ps edges (0-100 %, about the clock buffers' edge);
* ck0 rises at T0 = 300 ps + m*250 ps, ck90 62.5 ps later, and so on; ck180 and ck270 start high, being
* the complements of ck0 and ck90. Bit n (PRBS7, benches/prbs.py's lane seed, 40 bits) is sampled at
* T0 + n*62.5 ps by slice n mod 4, whose decision d_k changes to it 50 ps later (about the mux-latch's
* typical valid time) and holds for 4 UI; e changes 40 ps after each ck0 edge (the error slicer's SR
* output). The sources' edges are 10 ps. Each output carries 1 fF*cscale: the logic's input and its route.
* The demux has its own supply (vdmx) so that its current is its own: demux_ma, averaged over
* 2 ns of whole clock periods once the dividers have settled.
* benches/meas_digital.py reads demux.txt (clkb's falling edges are where the logic samples q and eq),
* finds the byte alignment and checks every byte and both error bits: demux_ok.
.include header.spice
.include cells.spice

Vdd vdd 0 {vdd}
Vdmx vdmx 0 {vdd}
Vck0 ck0 0 pulse(0 {vdd} 291p 18p 18p 107p 250p)
Vck90 ck90 0 pulse(0 {vdd} 353.5p 18p 18p 107p 250p)
Vck180 ck180 0 pulse({vdd} 0 291p 18p 18p 107p 250p)
Vck270 ck270 0 pulse({vdd} 0 353.5p 18p 18p 107p 250p)
* bits (b0 first, sampled on ck0 at T0 = 300 ps, one per UI): 1011101110011001010101111111000000100000
* ebits (error bit of each ck0 sample, from 300 ps, one per 250 ps): 0011011010
Vd0 d0 0 pwl(0.00p 0 345.00p 0 355.00p {vdd} 1345.00p {vdd} 1355.00p 0 1845.00p 0 1855.00p {vdd} 
+ 2095.00p {vdd} 2105.00p 0)
Vd1 d1 0 pwl(0.00p 0 1407.50p 0 1417.50p {vdd} 2157.50p {vdd} 2167.50p 0)
Vd2 d2 0 pwl(0.00p 0 470.00p 0 480.00p {vdd} 970.00p {vdd} 980.00p 0 1720.00p 0 1730.00p {vdd} 
+ 2220.00p {vdd} 2230.00p 0 2470.00p 0 2480.00p {vdd} 2720.00p {vdd} 2730.00p 0)
Vd3 d3 0 pwl(0.00p 0 532.50p 0 542.50p {vdd} 2282.50p {vdd} 2292.50p 0)
Ve e 0 pwl(0.00p 0 835.00p 0 845.00p {vdd} 1335.00p {vdd} 1345.00p 0 1585.00p 0 1595.00p {vdd} 
+ 2085.00p {vdd} 2095.00p 0 2335.00p 0 2345.00p {vdd} 2585.00p {vdd} 2595.00p 0)
xdmx d0 d1 d2 d3 e ck0 ck90 ck180 ck270 q7 q6 q5 q4 q3 q2 q1 q0 eq1 eq0 clkb clkw vdmx 0 demux
Cl_q7 q7 0 {1f*cscale}
Cl_q6 q6 0 {1f*cscale}
Cl_q5 q5 0 {1f*cscale}
Cl_q4 q4 0 {1f*cscale}
Cl_q3 q3 0 {1f*cscale}
Cl_q2 q2 0 {1f*cscale}
Cl_q1 q1 0 {1f*cscale}
Cl_q0 q0 0 {1f*cscale}
Cl_eq1 eq1 0 {1f*cscale}
Cl_eq0 eq0 0 {1f*cscale}
Cl_clkb clkb 0 {1f*cscale}
Cl_clkw clkw 0 {1f*cscale}

* the operating point goes straight to gmin stepping: a static latch's loop has three solutions at DC,
* and a plain Newton start from 0 V can pass its metastable one (a singular matrix) before gmin stepping
* lands on a stable state
.option noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p 3300p 0 1p
wrdata demux.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(eq0) v(eq1) v(clkb) v(clkw)
meas tran idmx avg i(vdmx) from=800p to=2800p
let demux_ma = -1e3*idmx
echo "demux_ma = $&demux_ma"
echo "demux_run_done = 1"
.endc
.end
