* ============================================================================
* ffe.sp  four-tap FIR front end from pads to summing node
* ============================================================================
* Leaf blocks are supplied by the netlist that includes this level.

.subckt ffe pad_p pad_n sum_p sum_n
+ w0_4 w0_3 w0_2 w0_1 w0_0  w1_4 w1_3 w1_2 w1_1 w1_0
+ w2_4 w2_3 w2_2 w2_1 w2_0  w3_4 w3_3 w3_2 w3_1 w3_0
+ dly5 dly4 dly3 dly2 dly1 dly0  tap_en3 tap_en2 tap_en1 tap_en0
+ sofs5 sofs4 sofs3 sofs2 sofs1 sofs0  ibias_in vdd vss

* ---------------------------------------------------------------------------
* Bias and termination
* ---------------------------------------------------------------------------
xbias  ibias_in ib_dl2 ib_dl1 ib_dl0 ib_vtga3 ib_vtga2 ib_vtga1 ib_vtga0 ib_sum ib_misc vdd vss bias
xterm  pad_p pad_n tap0_p tap0_n ib_misc vdd vss rx_term

* ---------------------------------------------------------------------------
* Delay lines
* ---------------------------------------------------------------------------
xdl1  tap0_p tap0_n tap1_p tap1_n dly5 dly4 dly3 dly2 dly1 dly0 tap_en1 ib_dl0 vdd vss delay_line
xdl2  tap1_p tap1_n tap2_p tap2_n dly5 dly4 dly3 dly2 dly1 dly0 tap_en2 ib_dl1 vdd vss delay_line
xdl3  tap2_p tap2_n tap3_p tap3_n dly5 dly4 dly3 dly2 dly1 dly0 tap_en3 ib_dl2 vdd vss delay_line

* ---------------------------------------------------------------------------
* Tap gain amplifiers and summing load
* ---------------------------------------------------------------------------
xvtga0  tap0_p tap0_n sum_p sum_n w0_4 w0_3 w0_2 w0_1 w0_0 tap_en0 ib_vtga0 vdd vss vtga
xvtga1  tap1_p tap1_n sum_p sum_n w1_4 w1_3 w1_2 w1_1 w1_0 tap_en1 ib_vtga1 vdd vss vtga
xvtga2  tap2_p tap2_n sum_p sum_n w2_4 w2_3 w2_2 w2_1 w2_0 tap_en2 ib_vtga2 vdd vss vtga
xvtga3  tap3_p tap3_n sum_p sum_n w3_4 w3_3 w3_2 w3_1 w3_0 tap_en3 ib_vtga3 vdd vss vtga

xsum  sum_p sum_n tap_en3 tap_en2 tap_en1 tap_en0 sofs5 sofs4 sofs3 sofs2 sofs1 sofs0 ib_sum vdd vss sum_load
.ends ffe
