* bias, termination and delay lines, gains at dly 0 and 63
* ============================================================================
* loops_lines.sp  delay-line gain and output common mode of one seed
* ============================================================================
.include @HEADER@
.include @CELLS@
.include @INSTANCES@
.options num_threads=1 rshunt=1e10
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
* every delay bit follows v(slow), 0 for dly 0 and 1 for dly 63
Vslow    slow     0         0
Edly5    dly5     0         slow 0 {vdd}
Edly4    dly4     0         slow 0 {vdd}
Edly3    dly3     0         slow 0 {vdd}
Edly2    dly2     0         slow 0 {vdd}
Edly1    dly1     0         slow 0 {vdd}
Edly0    dly0     0         slow 0 {vdd}
Vtap_en3 tap_en3  0         {vdd}
Vtap_en2 tap_en2  0         {vdd}
Vtap_en1 tap_en1  0         {vdd}

* ----------------------------------------------------------------------------
* Points
* ----------------------------------------------------------------------------
* The VTGA inputs draw no DC current and their gates load a line output
* far above 100 MHz, so the lines are solved without them. A line's gain is
* its output over its input at 100 MHz, where the coupling and the line
* poles leave the gain flat. Newton from a start never converges on a seeded
* line, whose replica loops sit away from the nominal point, so each point
* goes straight to gmin stepping.
.options noopiter
.control
foreach code 0 1
  alter vslow dc = $code
  op
  let cm1 = (v(tap1_p) + v(tap1_n)) / 2
  let cm2 = (v(tap2_p) + v(tap2_n)) / 2
  let cm3 = (v(tap3_p) + v(tap3_n)) / 2
  let sh1 = v(xdl1.vsh)
  let sh2 = v(xdl2.vsh)
  let sh3 = v(xdl3.vsh)
  echo common $code $&cm1 $&cm2 $&cm3
  echo shunt $code $&sh1 $&sh2 $&sh3
  ac lin 1 100meg 100meg
  let g1 = real((v(tap1_p) - v(tap1_n)) / (v(tap0_p) - v(tap0_n)))
  let g2 = real((v(tap2_p) - v(tap2_n)) / (v(tap1_p) - v(tap1_n)))
  let g3 = real((v(tap3_p) - v(tap3_n)) / (v(tap2_p) - v(tap2_n)))
  echo gain $code $&g1 $&g2 $&g3
  destroy all
end
echo lines complete
.endc
.end
