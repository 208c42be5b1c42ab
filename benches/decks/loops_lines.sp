* bias, termination and delay lines at dly 63
* ============================================================================
* loops_lines.sp  delay-line gain and output common mode at dly 63
* ============================================================================
.include @HEADER@
.include @CELLS@
.include @INSTANCES@
.include @START@
* KLU costs less an iteration here than the default solver, with the same
* point. The point is solved once, by the AC analysis, and kept as plot op1.
.options num_threads=1 rshunt=1e10 klu keepopinfo
.param dvt_sigma=@SIGMA@

* ----------------------------------------------------------------------------
* Supplies and bias reference
* ----------------------------------------------------------------------------
Vdd      vdd      0         {vdd}
Vbsup    vbsup    0         {vdd}
Ibias    vbsup    ibias_in  100u
Rbias    vbsup    ibias_in  1Meg
Cbias    vbsup    ibias_in  10f

* ----------------------------------------------------------------------------
* Generator
* ----------------------------------------------------------------------------
* One floating source between the two 50 ohm arms leaves the pads at the
* common mode that rx_term sets.
Vgen     gen_p    gen_n     dc 0 ac 1
Rgen_p   gen_p    pad_p     50
Rgen_n   gen_n    pad_n     50

* ----------------------------------------------------------------------------
* Codes
* ----------------------------------------------------------------------------
Vdly5    dly5     0         {vdd}
Vdly4    dly4     0         {vdd}
Vdly3    dly3     0         {vdd}
Vdly2    dly2     0         {vdd}
Vdly1    dly1     0         {vdd}
Vdly0    dly0     0         {vdd}
Vtap_en3 tap_en3  0         {vdd}
Vtap_en2 tap_en2  0         {vdd}
Vtap_en1 tap_en1  0         {vdd}

* ----------------------------------------------------------------------------
* Point
* ----------------------------------------------------------------------------
* The VTGA inputs draw no DC current and their gates load a line output
* far above 100 MHz, so the lines are solved without them.
.control
ac lin 1 100meg 100meg
let g1 = real((v(tap1_p) - v(tap1_n)) / (v(tap0_p) - v(tap0_n)))
let g2 = real((v(tap2_p) - v(tap2_n)) / (v(tap1_p) - v(tap1_n)))
let g3 = real((v(tap3_p) - v(tap3_n)) / (v(tap2_p) - v(tap2_n)))
setplot op1
let cm1 = (v(tap1_p) + v(tap1_n)) / 2
let cm2 = (v(tap2_p) + v(tap2_n)) / 2
let cm3 = (v(tap3_p) + v(tap3_n)) / 2
let sh1 = v(xdl1.vsh)
let sh2 = v(xdl2.vsh)
let sh3 = v(xdl3.vsh)
echo common 63 $&cm1 $&cm2 $&cm3
echo shunt 63 $&sh1 $&sh2 $&sh3
echo gain 63 $&ac1.g1 $&ac1.g2 $&ac1.g3
echo lines complete
.endc
.end
