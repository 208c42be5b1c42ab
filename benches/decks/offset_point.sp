offset bench: whole FFE and slicers at weights 0 and trained, one seed
* ============================================================================
* offset_point.sp  whole-FFE operating points of one offset-bench seed
* ============================================================================
* offset_seed.inc holds the corner, the seed's netlist, the codes and the
* start (param start): 5 the weight-0 point alone by source stepping, 0
* Newton from the node sets in offset_point_nodes.inc that are built on it,
* 1 source stepping, 2 gmin stepping, 3 the walk of the delay code below,
* 4 gmin stepping from the node sets of that walk.
.include offset_seed.inc
.include offset_point_nodes.inc
.options rshunt=1e10 num_threads=1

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
* Weight bits follow Vweights: code 0 at 0 V, the trained codes at vdd.
Vweights weights 0 0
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
* The delay bits follow Vdly_walk, which walks them up from dly 0 in the
* third start.
Vdly_walk dly_walk 0 {vdd}
Edly5 dly5 0 dly_walk 0 {dly5}
Edly4 dly4 0 dly_walk 0 {dly4}
Edly3 dly3 0 dly_walk 0 {dly3}
Edly2 dly2 0 dly_walk 0 {dly2}
Edly1 dly1 0 dly_walk 0 {dly1}
Edly0 dly0 0 dly_walk 0 {dly0}
Vtap_en3 tap_en3 0 {vdd*tap_en3}
Vtap_en2 tap_en2 0 {vdd*tap_en2}
Vtap_en1 tap_en1 0 {vdd*tap_en1}
Vtap_en0 tap_en0 0 {vdd*tap_en0}
* sofs, trims, threshold and cal at 0
Vsofs5 sofs5 0 0
Vsofs4 sofs4 0 0
Vsofs3 sofs3 0 0
Vsofs2 sofs2 0 0
Vsofs1 sofs1 0 0
Vsofs0 sofs0 0 0
Vcal   cal   0 0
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
* Slicers at rest, clocks low
* ----------------------------------------------------------------------------
xclk0   zero clk0   vdd 0 clk_rx_xclk0
xclk180 zero clk180 vdd 0 clk_rx_xclk180
xeven sum_p sum_n clk0   cal zero zero zero zero zero zero d_even d_even_b vdd 0 slicer_xeven
xodd  sum_p sum_n clk180 cal zero zero zero zero zero zero d_odd  d_odd_b  vdd 0 slicer_xodd
xmon  sum_p sum_n zero zero zero zero zero zero zero mon_q mon_q_b vdd 0 monitor_slicer_xmon
Cdeven d_even 0 3f
Cdodd  d_odd  0 3f
Cmon   mon_q  0 3f
Vstart start  0 {start}
* the nominal corner keeps its points as raw files for the seeds' node sets
Vkeep  keep_points 0 {keep_points}

.control
let supply = @vdd[dc]
let first = @vstart[dc]
let flag = @vkeep[dc]
set supply = "$&supply"

* ----------------------------------------------------------------------------
* Weight 0
* ----------------------------------------------------------------------------
* The third start solves the seed at dly 0, which converges where the
* trained delay does not (design failures 8.7), walks the delay bits up to
* their code, and leaves the last point for the node sets of a fourth
* start.
option sparse
if (first gt 2.5) and (first lt 3.5)
  option klu
  dc vdly_walk 0 $supply 0.035
  set filetype = ascii
  write offset_walk.raw
  echo point walked
  quit
end
op
if (flag gt 0.5) or (first gt 4.5)
  set filetype = ascii
  write offset_point_zero.raw
end
if first gt 4.5
  echo point zero
  quit
end
let v_p = v(sum_p)
let v_n = v(sum_n)
let v0 = v_p - v_n
let i_p = i(vmeas0p) + i(vmeas1p) + i(vmeas2p) + i(vmeas3p)
let i_n = i(vmeas0n) + i(vmeas1n) + i(vmeas2n) + i(vmeas3n)
let bias = v(ibias_in)
let ib_sum = v(ib_sum)
echo v0_zero $&v0
echo v_p_zero $&v_p
echo v_n_zero $&v_n
echo i_p_zero $&i_p
echo i_n_zero $&i_n
echo bias_zero $&bias
echo ib_sum_zero $&ib_sum
echo vtga_inputs_zero $&tap0_p $&tap0_n $&tap1_p $&tap1_n $&tap2_p $&tap2_n $&tap3_p $&tap3_n $&ib_vtga0 $&ib_vtga1 $&ib_vtga2 $&ib_vtga3

* ----------------------------------------------------------------------------
* Trained codes
* ----------------------------------------------------------------------------
alterparam ns_weights = 1
reset
alter vweights dc = $supply
op
if flag gt 0.5
  set filetype = ascii
  write offset_point_trained.raw
end
let v_p = v(sum_p)
let v_n = v(sum_n)
let v0 = v_p - v_n
let i_p = i(vmeas0p) + i(vmeas1p) + i(vmeas2p) + i(vmeas3p)
let i_n = i(vmeas0n) + i(vmeas1n) + i(vmeas2n) + i(vmeas3n)
let ib_sum = v(ib_sum)
echo v0_trained $&v0
echo v_p_trained $&v_p
echo v_n_trained $&v_n
echo i_p_trained $&i_p
echo i_n_trained $&i_n
echo ib_sum_trained $&ib_sum
echo vtga_inputs_trained $&tap0_p $&tap0_n $&tap1_p $&tap1_n $&tap2_p $&tap2_n $&tap3_p $&tap3_n $&ib_vtga0 $&ib_vtga1 $&ib_vtga2 $&ib_vtga3
echo point complete
.endc
.end
