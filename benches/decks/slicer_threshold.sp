* slicer trim and monitor threshold at a DC input
* ============================================================================
* slicer_threshold.sp  six slicer decisions at set DC inputs
* ============================================================================
.include @HEADER@
.include @NETLIST@
.include @NODESETS@
.options num_threads=1 rshunt=1e10
.param cm=@CM@
.param d1=@D1@ d2=@D2@ d3=@D3@ d4=@D4@ d5=@D5@ d6=@D6@

* ----------------------------------------------------------------------------
* Supply and bench clock
* ----------------------------------------------------------------------------
* 50 % crossings near 40 ps + k * 160 ps. The decision of the second rising
* edge is read just before the third. The first one, made straight from the
* operating point, lands 7 % away, because the trim legs' hold capacitors
* start at their DC levels.
Vdd      vdd   0 {vdd}
Vclock   clock_source 0 pulse(0 {vdd} 30p 20p 20p 60p 160p)

* ----------------------------------------------------------------------------
* Inputs through the summing node
* ----------------------------------------------------------------------------
* Resistance and capacitance per side come from the FFE's reference point at
* this corner, the capacitance less the slicer's own input.
.subckt summing_input in_p in_n d=0
Vdrive_p  drive_p 0 {cm + d / 2}
Vdrive_n  drive_n 0 {cm - d / 2}
Rsum_p    drive_p in_p @RSUM@
Rsum_n    drive_n in_n @RSUM@
Csum_p    in_p    0    @CSUM@
Csum_n    in_n    0    @CSUM@
.ends summing_input

.subckt clock_path clk_in clk vdd
Rclock    clk_in  clk_rx_in 50
xreceiver clk_rx_in clk vdd 0 clk_rx
.ends clock_path

* ----------------------------------------------------------------------------
* Data slicers at ofs -31, 0, +31 and monitors at thr -31, 0, +31
* ----------------------------------------------------------------------------
xin1   in_p1 in_n1 summing_input d={d1}
xin2   in_p2 in_n2 summing_input d={d2}
xin3   in_p3 in_n3 summing_input d={d3}
xin4   in_p4 in_n4 summing_input d={d4}
xin5   in_p5 in_n5 summing_input d={d5}
xin6   in_p6 in_n6 summing_input d={d6}

xclk1  clock_source clk1 vdd clock_path
xclk2  clock_source clk2 vdd clock_path
xclk3  clock_source clk3 vdd clock_path
xclk4  clock_source clk4 vdd clock_path
xclk5  clock_source clk5 vdd clock_path
xclk6  clock_source clk6 vdd clock_path

xtrim_low   in_p1 in_n1 clk1 0 vdd vdd vdd vdd vdd vdd q1 qb1 vdd 0 slicer
xtrim_zero  in_p2 in_n2 clk2 0 0   0   0   0   0   0   q2 qb2 vdd 0 slicer
xtrim_high  in_p3 in_n3 clk3 0 0   vdd vdd vdd vdd vdd q3 qb3 vdd 0 slicer
xthr_low    in_p4 in_n4 clk4   vdd vdd vdd vdd vdd vdd q4 qb4 vdd 0 monitor_slicer
xthr_zero   in_p5 in_n5 clk5   0   0   0   0   0   0   q5 qb5 vdd 0 monitor_slicer
xthr_high   in_p6 in_n6 clk6   0   vdd vdd vdd vdd vdd q6 qb6 vdd 0 monitor_slicer

* ----------------------------------------------------------------------------
* Decisions
* ----------------------------------------------------------------------------
* A 5 ps step stops with 'timestep too small' during the decision.
.control
@OPERATING_POINT@
tran 1p 356p 0 3p
meas tran q1 find v(q1) at=355p
meas tran q2 find v(q2) at=355p
meas tran q3 find v(q3) at=355p
meas tran q4 find v(q4) at=355p
meas tran q5 find v(q5) at=355p
meas tran q6 find v(q6) at=355p
echo decisions complete
.endc
.end
