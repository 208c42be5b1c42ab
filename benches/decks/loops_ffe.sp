* whole FFE at weights 0, summing common mode, line gains and VTGA ports
* ============================================================================
* loops_ffe.sp  summing common mode of one seed in one tap mode
* ============================================================================
.include @HEADER@
.include @CELLS@
.include @INSTANCES@
.include @START@
* KLU takes gmin stepping through the whole FFE in about half the iterations
* of the default solver, with the same point. keepopinfo keeps the AC
* analysis's own operating point as plot op1, so the point is solved once.
.options num_threads=1 rshunt=1e10 klu keepopinfo
.param dvt_sigma=@SIGMA@
.param upper_taps=@UPPER_TAPS@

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
* weights, offset DAC and delay at 0; taps 2 and 3 follow upper_taps
Vw0_4    w0_4     0         0
Vw0_3    w0_3     0         0
Vw0_2    w0_2     0         0
Vw0_1    w0_1     0         0
Vw0_0    w0_0     0         0
Vw1_4    w1_4     0         0
Vw1_3    w1_3     0         0
Vw1_2    w1_2     0         0
Vw1_1    w1_1     0         0
Vw1_0    w1_0     0         0
Vw2_4    w2_4     0         0
Vw2_3    w2_3     0         0
Vw2_2    w2_2     0         0
Vw2_1    w2_1     0         0
Vw2_0    w2_0     0         0
Vw3_4    w3_4     0         0
Vw3_3    w3_3     0         0
Vw3_2    w3_2     0         0
Vw3_1    w3_1     0         0
Vw3_0    w3_0     0         0
Vsofs5   sofs5    0         0
Vsofs4   sofs4    0         0
Vsofs3   sofs3    0         0
Vsofs2   sofs2    0         0
Vsofs1   sofs1    0         0
Vsofs0   sofs0    0         0
Vdly5    dly5     0         0
Vdly4    dly4     0         0
Vdly3    dly3     0         0
Vdly2    dly2     0         0
Vdly1    dly1     0         0
Vdly0    dly0     0         0
Vtap_en3 tap_en3  0         {vdd * upper_taps}
Vtap_en2 tap_en2  0         {vdd * upper_taps}
Vtap_en1 tap_en1  0         {vdd}
Vtap_en0 tap_en0  0         {vdd}

* ----------------------------------------------------------------------------
* Point
* ----------------------------------------------------------------------------
* The loop current is that of the four common-mode PMOS on sum_p. A line's
* gain is its output over its input at 100 MHz, where the coupling and the
* line poles leave the gain flat.
.control
ac lin 1 100meg 100meg
let g1 = real((v(tap1_p) - v(tap1_n)) / (v(tap0_p) - v(tap0_n)))
let g2 = real((v(tap2_p) - v(tap2_n)) / (v(tap1_p) - v(tap1_n)))
let g3 = real((v(tap3_p) - v(tap3_n)) / (v(tap2_p) - v(tap2_n)))
setplot op1
print all > @NAME@.txt
let cm = (v(sum_p) + v(sum_n)) / 2
let loop = abs(@n.xsum.nloop1_p[ids] + @n.xsum.nloop2_p[ids] + @n.xsum.nloop3_p[ids] + @n.xsum.nloop4_p[ids])
echo summing $&cm $&loop
let cm1 = (v(tap1_p) + v(tap1_n)) / 2
let cm2 = (v(tap2_p) + v(tap2_n)) / 2
let cm3 = (v(tap3_p) + v(tap3_n)) / 2
let sh1 = v(xdl1.vsh)
let sh2 = v(xdl2.vsh)
let sh3 = v(xdl3.vsh)
echo common 0 $&cm1 $&cm2 $&cm3
echo shunt 0 $&sh1 $&sh2 $&sh3
echo gain 0 $&ac1.g1 $&ac1.g2 $&ac1.g3
echo point complete
.endc
.end
