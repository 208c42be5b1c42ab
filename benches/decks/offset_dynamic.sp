offset bench: whole FFE and slicers through the trim step, one seed
* ============================================================================
* offset_dynamic.sp  code step with the logic's SETTLE wait, against the replay
* ============================================================================
* offset_seed.inc holds the corner, the seed's netlist and the codes, and
* offset_dynamic.inc the code steps, the input current ramp and the run.
.include offset_seed.inc
.options rshunt=1e10 num_threads=1 gminsteps=0

* ----------------------------------------------------------------------------
* Supplies, bias and quiet pads
* ----------------------------------------------------------------------------
Vdd    vdd   0 {vdd}
Vbsup  vbsup 0 {vdd}
Ibias  vbsup ibias_in 100u
Rbias  vbsup ibias_in 1Meg
Cbias  vbsup ibias_in 10f
Rlinep linep 0 50
Rlinen linen 0 50
Cacp   linep pad_p 220p
Cacn   linen pad_n 220p

* ----------------------------------------------------------------------------
* Codes
* ----------------------------------------------------------------------------
* Weight bits follow Vweights, which offset_dynamic.inc holds at vdd for
* the trained codes.
Ew0_4 w0_4 0 weights 0 {w0_4}
Ew0_3 w0_3 0 weights 0 {w0_3}
Ew0_2 w0_2 0 weights 0 {w0_2}
Ew0_1 w0_1 0 weights 0 {w0_1}
Ew0_0 w0_0 0 weights 0 {w0_0}
Ew1_4 w1_4 0 weights 0 {w1_4}
Ew1_3 w1_3 0 weights 0 {w1_3}
Ew1_2 w1_2 0 weights 0 {w1_2}
Ew1_1 w1_1 0 weights 0 {w1_1}
Ew1_0 w1_0 0 weights 0 {w1_0}
Ew2_4 w2_4 0 weights 0 {w2_4}
Ew2_3 w2_3 0 weights 0 {w2_3}
Ew2_2 w2_2 0 weights 0 {w2_2}
Ew2_1 w2_1 0 weights 0 {w2_1}
Ew2_0 w2_0 0 weights 0 {w2_0}
Ew3_4 w3_4 0 weights 0 {w3_4}
Ew3_3 w3_3 0 weights 0 {w3_3}
Ew3_2 w3_2 0 weights 0 {w3_2}
Ew3_1 w3_1 0 weights 0 {w3_1}
Ew3_0 w3_0 0 weights 0 {w3_0}
Vdly5 dly5 0 {vdd*dly5}
Vdly4 dly4 0 {vdd*dly4}
Vdly3 dly3 0 {vdd*dly3}
Vdly2 dly2 0 {vdd*dly2}
Vdly1 dly1 0 {vdd*dly1}
Vdly0 dly0 0 {vdd*dly0}
Vtap_en3 tap_en3 0 {vdd*tap_en3}
Vtap_en2 tap_en2 0 {vdd*tap_en2}
Vtap_en1 tap_en1 0 {vdd*tap_en1}
Vtap_en0 tap_en0 0 {vdd*tap_en0}
* sofs, trim and cal bits from offset_dynamic.inc, the threshold at 0
Vzero  zero  0 0

* ----------------------------------------------------------------------------
* FFE, each instance on its own seeded cell
* ----------------------------------------------------------------------------
xbias  ibias_in ib_dl2 ib_dl1 ib_dl0 ib_vtga3 ib_vtga2 ib_vtga1 ib_vtga0 ib_sum_out ib_misc vdd 0 bias_xbias
Vmeas_sum ib_sum_out ib_sum 0
xterm  pad_p pad_n tap0_p tap0_n ib_misc vdd 0 rx_term_xterm
xdl1   tap0_p tap0_n tap1_p tap1_n dly5 dly4 dly3 dly2 dly1 dly0 tap_en1 ib_dl0 vdd 0 delay_line_xdl1
xdl2   tap1_p tap1_n tap2_p tap2_n dly5 dly4 dly3 dly2 dly1 dly0 tap_en2 ib_dl1 vdd 0 delay_line_xdl2
xdl3   tap2_p tap2_n tap3_p tap3_n dly5 dly4 dly3 dly2 dly1 dly0 tap_en3 ib_dl2 vdd 0 delay_line_xdl3
xvtga0 tap0_p tap0_n out0_p out0_n w0_4 w0_3 w0_2 w0_1 w0_0 tap_en0 ib_vtga0 vdd 0 vtga_xvtga0
xvtga1 tap1_p tap1_n out1_p out1_n w1_4 w1_3 w1_2 w1_1 w1_0 tap_en1 ib_vtga1 vdd 0 vtga_xvtga1
xvtga2 tap2_p tap2_n out2_p out2_n w2_4 w2_3 w2_2 w2_1 w2_0 tap_en2 ib_vtga2 vdd 0 vtga_xvtga2
xvtga3 tap3_p tap3_n out3_p out3_n w3_4 w3_3 w3_2 w3_1 w3_0 tap_en3 ib_vtga3 vdd 0 vtga_xvtga3
xsum   sum_p sum_n tap_en3 tap_en2 tap_en1 tap_en0 sofs5 sofs4 sofs3 sofs2 sofs1 sofs0 ib_sum vdd 0 sum_load_xsum

* ammeters between the VTGA outputs and the summing node
Vmeas0p sum_p out0_p 0
Vmeas0n sum_n out0_n 0
Vmeas1p sum_p out1_p 0
Vmeas1n sum_n out1_n 0
Vmeas2p sum_p out2_p 0
Vmeas2n sum_n out2_n 0
Vmeas3p sum_p out3_p 0
Vmeas3n sum_n out3_n 0

* ----------------------------------------------------------------------------
* Clocks and slicers
* ----------------------------------------------------------------------------
* clk_d0 rises through half the supply at 20 ps and clk_d180 at 100 ps.
* The monitor is idle, as in three cycles of four in the lane.
Vclk_d0s   clk_d0_s   0 PULSE(0 {vdd} 10p 20p 20p 60p 160p)
Rclk_d0s   clk_d0_s   clk_d0 50
Vclk_d180s clk_d180_s 0 PULSE(0 {vdd} 90p 20p 20p 60p 160p)
Rclk_d180s clk_d180_s clk_d180 50
xclk0   clk_d0   clk0   vdd 0 clk_rx_xclk0
xclk180 clk_d180 clk180 vdd 0 clk_rx_xclk180
xeven sum_p sum_n clk0   cal ofse5 ofse4 ofse3 ofse2 ofse1 ofse0 d_even d_even_b vdd 0 slicer_xeven
xodd  sum_p sum_n clk180 cal ofso5 ofso4 ofso3 ofso2 ofso1 ofso0 d_odd  d_odd_b  vdd 0 slicer_xodd
xmon  sum_p sum_n zero zero zero zero zero zero zero mon_q mon_q_b vdd 0 monitor_slicer_xmon
Cdeven d_even 0 3f
Cdodd  d_odd  0 3f
Cmon   mon_q  0 3f
.nodeset v(d_even)={vdd} v(d_even_b)=0 v(d_odd)={vdd} v(d_odd_b)=0

.include offset_dynamic.inc

.control
run
set wr_singlescale
set wr_vecnames
wrdata offset_dynamic.txt v(clk0) v(clk180) v(sum_p)-v(sum_n) v(d_even) v(d_odd) v(xeven.level_a) v(xeven.level_b) v(xeven.level_cm) v(xodd.level_a) v(xodd.level_b) v(xodd.level_cm) v(sum_p)+v(sum_n)
echo dynamic complete
.endc
.end
