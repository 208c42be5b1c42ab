* four VTGAs at the FFE's port voltages, every weight code
* ============================================================================
* loops_vtga.sp  VTGA transconductance against code at fixed ports
* ============================================================================
.include @HEADER@
.include @CELLS@
.include @PORTS@
.options num_threads=1 rshunt=1e10
.param dvt_sigma=@SIGMA@

* ----------------------------------------------------------------------------
* Ports
* ----------------------------------------------------------------------------
* Every port is held at its voltage in the whole FFE at weight 0. The inputs
* and the bias pins carry no current that depends on the code, so the
* points differ from the whole FFE only by the small move of the summing
* node, whose load is common to every tap and cancels in the weights.
Vdd      vdd      0         {vdd}

Vin0_p   in0_p    0         dc {tap0_p} ac 0.5
Vin0_n   in0_n    0         dc {tap0_n} ac 0.5 180
Vbias0   bias0    0         {ib_vtga0}
Vout0_p  out0_p   0         {sum_p}
Vout0_n  out0_n   0         {sum_n}
xvtga0   in0_p in0_n out0_p out0_n w4 w3 w2 w1 w0 vdd bias0 vdd 0 vtga_xvtga0

Vin1_p   in1_p    0         dc {tap1_p} ac 0.5
Vin1_n   in1_n    0         dc {tap1_n} ac 0.5 180
Vbias1   bias1    0         {ib_vtga1}
Vout1_p  out1_p   0         {sum_p}
Vout1_n  out1_n   0         {sum_n}
xvtga1   in1_p in1_n out1_p out1_n w4 w3 w2 w1 w0 vdd bias1 vdd 0 vtga_xvtga1

Vin2_p   in2_p    0         dc {tap2_p} ac 0.5
Vin2_n   in2_n    0         dc {tap2_n} ac 0.5 180
Vbias2   bias2    0         {ib_vtga2}
Vout2_p  out2_p   0         {sum_p}
Vout2_n  out2_n   0         {sum_n}
xvtga2   in2_p in2_n out2_p out2_n w4 w3 w2 w1 w0 vdd bias2 vdd 0 vtga_xvtga2

Vin3_p   in3_p    0         dc {tap3_p} ac 0.5
Vin3_n   in3_n    0         dc {tap3_n} ac 0.5 180
Vbias3   bias3    0         {ib_vtga3}
Vout3_p  out3_p   0         {sum_p}
Vout3_n  out3_n   0         {sum_n}
xvtga3   in3_p in3_n out3_p out3_n w4 w3 w2 w1 w0 vdd bias3 vdd 0 vtga_xvtga3

* ----------------------------------------------------------------------------
* Weight code
* ----------------------------------------------------------------------------
* Sign as 0 or 1 and magnitude as 0 to 15 on two sources, the bits decoded
* from them, so a code is set by two alter lines.
Vsign       sign       0    0
Vmagnitude  magnitude  0    0
Bw4      w4       0         V = {vdd} * v(sign)
Bw3      w3       0         V = {vdd} * (floor(v(magnitude) / 8 + 0.01) - 2 * floor(v(magnitude) / 16 + 0.01))
Bw2      w2       0         V = {vdd} * (floor(v(magnitude) / 4 + 0.01) - 2 * floor(v(magnitude) / 8 + 0.01))
Bw1      w1       0         V = {vdd} * (floor(v(magnitude) / 2 + 0.01) - 2 * floor(v(magnitude) / 4 + 0.01))
Bw0      w0       0         V = {vdd} * (floor(v(magnitude) + 0.01) - 2 * floor(v(magnitude) / 2 + 0.01))

* ----------------------------------------------------------------------------
* Points
* ----------------------------------------------------------------------------
* Transconductance from the input differential to the output differential
* current at 100 MHz, positive for a positive weight. Code 0 runs with each
* sign bit, because the logic can present either.
* Newton from the previous code never converges, because the source nodes of
* a cell whose tails turn off are left to leakage, and a direct attempt ahead
* of gmin stepping costs some 100 iterations and a start that doubles the
* stepping after it. So every point goes straight to gmin stepping.
.options noopiter
.control
foreach sign 1 0
  alter vsign dc = $sign
  foreach magnitude 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alter vmagnitude dc = $magnitude
    op
    ac lin 1 100meg 100meg
    let g0 = real(i(vout0_p) - i(vout0_n))
    let g1 = real(i(vout1_p) - i(vout1_n))
    let g2 = real(i(vout2_p) - i(vout2_n))
    let g3 = real(i(vout3_p) - i(vout3_n))
    echo weight $sign $magnitude $&g0 $&g1 $&g2 $&g3
    destroy all
  end
end
echo codes complete
.endc
.end
