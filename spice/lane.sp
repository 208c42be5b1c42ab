* ============================================================================
* lane.sp  receiver lane from pads to the demultiplexed word
* ============================================================================
* Leaf blocks are supplied by the netlist that includes this level.

.subckt lane pad_p pad_n clk_d0 clk_d180
+ phase7 phase6 phase5 phase4 phase3 phase2 phase1 phase0 ibias_in rst
+ w0_4 w0_3 w0_2 w0_1 w0_0  w1_4 w1_3 w1_2 w1_1 w1_0
+ w2_4 w2_3 w2_2 w2_1 w2_0  w3_4 w3_3 w3_2 w3_1 w3_0
+ dly5 dly4 dly3 dly2 dly1 dly0  tap_en3 tap_en2 tap_en1 tap_en0
+ sofs5 sofs4 sofs3 sofs2 sofs1 sofs0  cal
+ ofse5 ofse4 ofse3 ofse2 ofse1 ofse0  ofso5 ofso4 ofso3 ofso2 ofso1 ofso0
+ thr5 thr4 thr3 thr2 thr1 thr0  ph2 ph1 ph0  fine3 fine2 fine1 fine0  edge
+ q7 q6 q5 q4 q3 q2 q1 q0 clk_word mon_bit vdd vss

* ---------------------------------------------------------------------------
* Equaliser
* ---------------------------------------------------------------------------
xffe  pad_p pad_n sum_p sum_n
+ w0_4 w0_3 w0_2 w0_1 w0_0  w1_4 w1_3 w1_2 w1_1 w1_0
+ w2_4 w2_3 w2_2 w2_1 w2_0  w3_4 w3_3 w3_2 w3_1 w3_0
+ dly5 dly4 dly3 dly2 dly1 dly0  tap_en3 tap_en2 tap_en1 tap_en0
+ sofs5 sofs4 sofs3 sofs2 sofs1 sofs0  ibias_in vdd vss ffe

* ---------------------------------------------------------------------------
* Data clocks and slicers
* ---------------------------------------------------------------------------
xclk0    clk_d0   clk0   vdd vss clk_rx
xclk180  clk_d180 clk180 vdd vss clk_rx

xeven  sum_p sum_n clk0   cal ofse5 ofse4 ofse3 ofse2 ofse1 ofse0 d_even d_even_b vdd vss slicer
xodd   sum_p sum_n clk180 cal ofso5 ofso4 ofso3 ofso2 ofso1 ofso0 d_odd  d_odd_b  vdd vss slicer

* ---------------------------------------------------------------------------
* Monitor
* ---------------------------------------------------------------------------
xphase   phase7 phase6 phase5 phase4 phase3 phase2 phase1 phase0 ph2 ph1 ph0 clk_sel vdd vss phase_mux
xfine    clk_sel fine3 fine2 fine1 fine0 clk_fine vdd vss fine_delay
xmonclk  clk_sel clk_fine clk_word edge mon_q mon_bit clk_mon vdd vss monitor_clk
xmon     sum_p sum_n clk_mon thr5 thr4 thr3 thr2 thr1 thr0 mon_q mon_q_b vdd vss monitor_slicer

* ---------------------------------------------------------------------------
* Demultiplexer
* ---------------------------------------------------------------------------
xdemux  d_even d_odd clk0 clk180 rst q7 q6 q5 q4 q3 q2 q1 q0 clk_word vdd vss demux
.ends lane
