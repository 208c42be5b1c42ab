* data-slicer sampling step
* ============================================================================
* sampling_step.sp  step arrival against one data-slicer decision
* ============================================================================
.include @HEADER@
.include @NETLIST@

* The BSIM-CMG thermal nodes and the stacked latch nodes have no DC path at
* -40 C, so a 10 Gohm shunt on every node lets the operating point converge.
.option rshunt=1e10

* ----------------------------------------------------------------------------
* Supply and codes
* ----------------------------------------------------------------------------
Vdd      vdd   0 {vdd}
Vcal     cal   0 0
Vofs5    ofs5  0 0
Vofs4    ofs4  0 0
Vofs3    ofs3  0 0
Vofs2    ofs2  0 0
Vofs1    ofs1  0 0
Vofs0    ofs0  0 0

* ----------------------------------------------------------------------------
* Bench clock and receiver
* ----------------------------------------------------------------------------
* 50 % crossings near 40 ps + k * 160 ps; the third rising edge is judged.
Vclock   clock_source 0 pulse(0 {vdd} 30p 20p 20p 60p 160p)
Rclock   clock_source clk_in 50
xreceiver clk_in clk0 vdd 0 clk_rx

@LOAD@

* ----------------------------------------------------------------------------
* Summing-node model and input step
* ----------------------------------------------------------------------------
Vstep_p  drive_p 0 pwl(0 0.54 @START@p 0.54 @END@p 0.56)
Vstep_n  drive_n 0 pwl(0 0.56 @START@p 0.56 @END@p 0.54)
Rsum_p   drive_p in_p {334*rscale}
Rsum_n   drive_n in_n {334*rscale}
Csum_p   in_p    0    {15f*cscale}
Csum_n   in_n    0    {15f*cscale}

xslicer  in_p in_n clk0 cal ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 q qb vdd 0 slicer

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* A 1 ps step moves the instant by 0.24 ps from a 0.5 ps step at tt, about
* one halving of the bisection, at half the CPU time.
.tran 1p @STOP@p
.meas tran t_clock  when v(clk_in)=@HALF@ rise=3
.meas tran t_clk0   when v(clk0)=@HALF@ rise=3
.meas tran t_zero   when v(in_p)=v(in_n) rise=1
.meas tran t_q      when v(q)=@HALF@ rise=1 td=@EDGE@p
.meas tran q_read   find v(q) at=@READ@p
.end
