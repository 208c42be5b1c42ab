offset bench: summing load on the tap currents of one seed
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
* The VTGAs are their whole-FFE currents at weights 0 and trained, as
* v(trained) mixes them, with the output resistance and capacitance that
* the nominal whole FFE adds at the node.
xsum   sum_p sum_n tap_en3 tap_en2 tap_en1 tap_en0 sofs5 sofs4 sofs3 sofs2 sofs1 sofs0 ib_sum vdd 0 sum_load_xsum
Btap_p sum_p 0 I = ({i_p_zero}) + min(max(v(trained) / {vdd}, 0), 1) * ({i_p_trained - i_p_zero})
+ + (v(sum_p) - ({v_p_zero}) - min(max(v(trained) / {vdd}, 0), 1) * ({v_p_trained - v_p_zero})) / {extra_r}
Btap_n sum_n 0 I = ({i_n_zero}) + min(max(v(trained) / {vdd}, 0), 1) * ({i_n_trained - i_n_zero})
+ + (v(sum_n) - ({v_n_zero}) - min(max(v(trained) / {vdd}, 0), 1) * ({v_n_trained - v_n_zero})) / {extra_r}
Ctap_p sum_p 0 {extra_c}
Ctap_n sum_n 0 {extra_c}

* probes of the node's differential and common-mode impedance
Idiff  sum_n sum_p dc 0 ac 1
Icm_p  0     sum_p dc 0 ac 0
Icm_n  0     sum_n dc 0 ac 0
.end
