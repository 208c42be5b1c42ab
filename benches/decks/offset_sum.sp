offset bench: summing load and VTGAs of one seed
* ============================================================================
* offset_sum.sp  summing node at any sofs code, weights 0 or trained
* ============================================================================
* A circuit without control, sourced by offset_replay.sp. offset_seed.inc
* holds the corner, the seed's netlist, the codes and the whole-FFE points.
.include offset_seed.inc
.options rshunt=1e10 num_threads=1

* ----------------------------------------------------------------------------
* Supply, codes and the summing load's bias
* ----------------------------------------------------------------------------
* The bias line is held at its whole-FFE point, because the bias block's
* own input node stopped the solver at some codes (design failures 8.11).
Vdd      vdd       0 {vdd}
Vsofs_code sofs_code 0 0
Vtrained trained   0 0
.func sign_bit(c) {vdd * (c < -0.5 ? 1 : 0)}
.func magnitude_bit(c, k) {vdd * (floor((abs(c) + 0.5) / pow(2, k)) - 2 * floor((abs(c) + 0.5) / pow(2, k + 1)))}
Bsofs5 sofs5 0 V = sign_bit(v(sofs_code))
Bsofs4 sofs4 0 V = magnitude_bit(v(sofs_code), 4)
Bsofs3 sofs3 0 V = magnitude_bit(v(sofs_code), 3)
Bsofs2 sofs2 0 V = magnitude_bit(v(sofs_code), 2)
Bsofs1 sofs1 0 V = magnitude_bit(v(sofs_code), 1)
Bsofs0 sofs0 0 V = magnitude_bit(v(sofs_code), 0)
Vtap_en3 tap_en3 0 {vdd*tap_en3}
Vtap_en2 tap_en2 0 {vdd*tap_en2}
Vtap_en1 tap_en1 0 {vdd*tap_en1}
Vtap_en0 tap_en0 0 {vdd*tap_en0}
Bsum_bias ib_sum 0 V = ({ib_sum_zero}) + min(max(v(trained) / {vdd}, 0), 1) * ({ib_sum_trained - ib_sum_zero})

* ----------------------------------------------------------------------------
* Summing load and the VTGAs
* ----------------------------------------------------------------------------
* The seed's own VTGAs, on their inputs and bias lines held at the whole
* FFE's points and with the weights following v(trained), so the node moves
* with sofs as in the whole FFE. Tap currents with the nominal output
* resistance in their place moved it by a share that changed with the code
* (design failures 8.22).
xsum   sum_p sum_n tap_en3 tap_en2 tap_en1 tap_en0 sofs5 sofs4 sofs3 sofs2 sofs1 sofs0 ib_sum vdd 0 sum_load_xsum
xvtga0 tap0_p tap0_n sum_p sum_n w0_4 w0_3 w0_2 w0_1 w0_0 tap_en0 ib_vtga0 vdd 0 vtga_xvtga0
xvtga1 tap1_p tap1_n sum_p sum_n w1_4 w1_3 w1_2 w1_1 w1_0 tap_en1 ib_vtga1 vdd 0 vtga_xvtga1
xvtga2 tap2_p tap2_n sum_p sum_n w2_4 w2_3 w2_2 w2_1 w2_0 tap_en2 ib_vtga2 vdd 0 vtga_xvtga2
xvtga3 tap3_p tap3_n sum_p sum_n w3_4 w3_3 w3_2 w3_1 w3_0 tap_en3 ib_vtga3 vdd 0 vtga_xvtga3

Ew0_4 w0_4 0 trained 0 {w0_4}
Ew0_3 w0_3 0 trained 0 {w0_3}
Ew0_2 w0_2 0 trained 0 {w0_2}
Ew0_1 w0_1 0 trained 0 {w0_1}
Ew0_0 w0_0 0 trained 0 {w0_0}
Ew1_4 w1_4 0 trained 0 {w1_4}
Ew1_3 w1_3 0 trained 0 {w1_3}
Ew1_2 w1_2 0 trained 0 {w1_2}
Ew1_1 w1_1 0 trained 0 {w1_1}
Ew1_0 w1_0 0 trained 0 {w1_0}
Ew2_4 w2_4 0 trained 0 {w2_4}
Ew2_3 w2_3 0 trained 0 {w2_3}
Ew2_2 w2_2 0 trained 0 {w2_2}
Ew2_1 w2_1 0 trained 0 {w2_1}
Ew2_0 w2_0 0 trained 0 {w2_0}
Ew3_4 w3_4 0 trained 0 {w3_4}
Ew3_3 w3_3 0 trained 0 {w3_3}
Ew3_2 w3_2 0 trained 0 {w3_2}
Ew3_1 w3_1 0 trained 0 {w3_1}
Ew3_0 w3_0 0 trained 0 {w3_0}

Btap0_p   tap0_p   0 V = ({tap0_p_zero}) + min(max(v(trained) / {vdd}, 0), 1) * ({tap0_p_trained - tap0_p_zero})
Btap0_n   tap0_n   0 V = ({tap0_n_zero}) + min(max(v(trained) / {vdd}, 0), 1) * ({tap0_n_trained - tap0_n_zero})
Btap1_p   tap1_p   0 V = ({tap1_p_zero}) + min(max(v(trained) / {vdd}, 0), 1) * ({tap1_p_trained - tap1_p_zero})
Btap1_n   tap1_n   0 V = ({tap1_n_zero}) + min(max(v(trained) / {vdd}, 0), 1) * ({tap1_n_trained - tap1_n_zero})
Btap2_p   tap2_p   0 V = ({tap2_p_zero}) + min(max(v(trained) / {vdd}, 0), 1) * ({tap2_p_trained - tap2_p_zero})
Btap2_n   tap2_n   0 V = ({tap2_n_zero}) + min(max(v(trained) / {vdd}, 0), 1) * ({tap2_n_trained - tap2_n_zero})
Btap3_p   tap3_p   0 V = ({tap3_p_zero}) + min(max(v(trained) / {vdd}, 0), 1) * ({tap3_p_trained - tap3_p_zero})
Btap3_n   tap3_n   0 V = ({tap3_n_zero}) + min(max(v(trained) / {vdd}, 0), 1) * ({tap3_n_trained - tap3_n_zero})
Bib_vtga0 ib_vtga0 0 V = ({ib_vtga0_zero}) + min(max(v(trained) / {vdd}, 0), 1) * ({ib_vtga0_trained - ib_vtga0_zero})
Bib_vtga1 ib_vtga1 0 V = ({ib_vtga1_zero}) + min(max(v(trained) / {vdd}, 0), 1) * ({ib_vtga1_trained - ib_vtga1_zero})
Bib_vtga2 ib_vtga2 0 V = ({ib_vtga2_zero}) + min(max(v(trained) / {vdd}, 0), 1) * ({ib_vtga2_trained - ib_vtga2_zero})
Bib_vtga3 ib_vtga3 0 V = ({ib_vtga3_zero}) + min(max(v(trained) / {vdd}, 0), 1) * ({ib_vtga3_trained - ib_vtga3_zero})

* probes of the node's differential and common-mode impedance
Idiff  sum_n sum_p dc 0 ac 1
Icm_p  0     sum_p dc 0 ac 0
Icm_n  0     sum_n dc 0 ac 0
.end
