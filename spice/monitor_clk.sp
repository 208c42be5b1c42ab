* ============================================================================
* monitor_clk.sp  monitor clock gate and bit hand-over
* ============================================================================

.subckt monitor_clk clk_sel clk_fine clk_word edge mon_q mon_bit clk_mon vdd vss

* ----------------------------------------------------------------------------
* Divide-by-four enable
* ----------------------------------------------------------------------------
* The Johnson counter runs on the falling edge of the selected phase, so the
* enable settles while clk_fine is low over the whole fine range and every
* gated pulse is whole. Latch keepers are weak RVT inverters that the input
* gate overrides, so no storage node floats.
Ndivck_n         div_ck       clk_sel      vss          vss  nmos_lvt  l=20n nfin=3   asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07        $ 3 fins: clocks both counter flops
Ndivck_p         div_ck       clk_sel      vdd          vdd  pmos_lvt  l=20n nfin=3   asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07        $ balances the NMOS
Ndivckb_n        div_ckb      div_ck       vss          vss  nmos_lvt  l=20n nfin=3   asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07        $ 3 fins: complement for the gates
Ndivckb_p        div_ckb      div_ck       vdd          vdd  pmos_lvt  l=20n nfin=3   asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07        $ balances the NMOS
c_div_ck         div_ck       vss          {0.15f*cscale*wscale}
c_div_ckb        div_ckb      vss          {0.15f*cscale*wscale}
Ncount1_m_in_n   count2_b     div_ckb      count1_m_x   vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ 2 fins: toggles at 6.25 GHz
Ncount1_m_in_p   count2_b     div_ck       count1_m_x   vdd  pmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ as Ncount1_m_in_n
Ncount1_m_out_n  count1_m_xb  count1_m_x   vss          vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ 2 fins: toggles at 6.25 GHz
Ncount1_m_out_p  count1_m_xb  count1_m_x   vdd          vdd  pmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ as Ncount1_m_out_n
Ncount1_m_keep_n count1_m_x   count1_m_xb  vss          vss  nmos_rvt  l=20n nfin=1   asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ 1 fin rvt: keeper the gate overrides
Ncount1_m_keep_p count1_m_x   count1_m_xb  vdd          vdd  pmos_rvt  l=20n nfin=1   asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ 1 fin rvt: keeper the gate overrides
c_count1_m_x     count1_m_x   vss          {0.15f*cscale*wscale}
Ncount1_s_in_n   count1_m_xb  div_ck       count1_s_x   vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ 2 fins: toggles at 6.25 GHz
Ncount1_s_in_p   count1_m_xb  div_ckb      count1_s_x   vdd  pmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ as Ncount1_s_in_n
Ncount1_s_out_n  count1_s_xb  count1_s_x   vss          vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ 2 fins: toggles at 6.25 GHz
Ncount1_s_out_p  count1_s_xb  count1_s_x   vdd          vdd  pmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ as Ncount1_s_out_n
Ncount1_s_keep_n count1_s_x   count1_s_xb  vss          vss  nmos_rvt  l=20n nfin=1   asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ 1 fin rvt: keeper the gate overrides
Ncount1_s_keep_p count1_s_x   count1_s_xb  vdd          vdd  pmos_rvt  l=20n nfin=1   asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ 1 fin rvt: keeper the gate overrides
c_count1_s_x     count1_s_x   vss          {0.15f*cscale*wscale}
c_count1_m_xb    count1_m_xb  vss          {0.15f*cscale*wscale}
c_count1_s_xb    count1_s_xb  vss          {0.15f*cscale*wscale}
Ncount2_m_in_n   count1_s_xb  div_ckb      count2_m_x   vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ 2 fins: toggles at 6.25 GHz
Ncount2_m_in_p   count1_s_xb  div_ck       count2_m_x   vdd  pmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ as Ncount2_m_in_n
Ncount2_m_out_n  count2_m_xb  count2_m_x   vss          vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ 2 fins: toggles at 6.25 GHz
Ncount2_m_out_p  count2_m_xb  count2_m_x   vdd          vdd  pmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ as Ncount2_m_out_n
Ncount2_m_keep_n count2_m_x   count2_m_xb  vss          vss  nmos_rvt  l=20n nfin=1   asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ 1 fin rvt: keeper the gate overrides
Ncount2_m_keep_p count2_m_x   count2_m_xb  vdd          vdd  pmos_rvt  l=20n nfin=1   asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ 1 fin rvt: keeper the gate overrides
c_count2_m_x     count2_m_x   vss          {0.15f*cscale*wscale}
Ncount2_s_in_n   count2_m_xb  div_ck       count2_s_x   vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ 2 fins: toggles at 6.25 GHz
Ncount2_s_in_p   count2_m_xb  div_ckb      count2_s_x   vdd  pmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ as Ncount2_s_in_n
Ncount2_s_out_n  count2_s_xb  count2_s_x   vss          vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ 2 fins: toggles at 6.25 GHz
Ncount2_s_out_p  count2_s_xb  count2_s_x   vdd          vdd  pmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ as Ncount2_s_out_n
Ncount2_s_keep_n count2_s_x   count2_s_xb  vss          vss  nmos_rvt  l=20n nfin=1   asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ 1 fin rvt: keeper the gate overrides
Ncount2_s_keep_p count2_s_x   count2_s_xb  vdd          vdd  pmos_rvt  l=20n nfin=1   asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ 1 fin rvt: keeper the gate overrides
c_count2_s_x     count2_s_x   vss          {0.15f*cscale*wscale}
c_count2_m_xb    count2_m_xb  vss          {0.15f*cscale*wscale}
c_count2_s_xb    count2_s_xb  vss          {0.15f*cscale*wscale}
Ncount1b_n       count1_b     count1_s_xb  vss          vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ 2 fins: enable decode
Ncount1b_p       count1_b     count1_s_xb  vdd          vdd  pmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ balances the NMOS
Ncount2b_n       count2_b     count2_s_xb  vss          vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ 2 fins: feeds count1 and the enable
Ncount2b_p       count2_b     count2_s_xb  vdd          vdd  pmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ balances the NMOS
c_count2_b       count2_b     vss          {0.15f*cscale*wscale}
c_count1_b       count1_b     vss          {0.15f*cscale*wscale}
Nenable_n0       enable0      count1_b     vss          vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ 2 fins: one state in four
Nenable_n1       enable0      count2_s_xb  vss          vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ as Nenable_n0
Nenable_p0       enable0      count1_b     enable_s1    vdd  pmos_lvt  l=20n nfin=3   asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07        $ 3 fins: two in series
Nenable_p1       enable_s1    count2_s_xb  vdd          vdd  pmos_lvt  l=20n nfin=3   asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07        $ as Nenable_p0
c_enable0        enable0      vss          {0.15f*cscale*wscale}
c_enable_s1      enable_s1    vss          {0.15f*cscale*wscale}
Ndelay1_n        enable1      enable0      vss          vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ 2 fins: sets the gate latch polarity
Ndelay1_p        enable1      enable0      vdd          vdd  pmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ balances the NMOS
c_enable1        enable1      vss          {0.15f*cscale*wscale}

* ----------------------------------------------------------------------------
* Edge gate
* ----------------------------------------------------------------------------
Nfinebar_n       fine_b       clk_fine     vss          vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ 2 fins: closes the gate latch
Nfinebar_p       fine_b       clk_fine     vdd          vdd  pmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ balances the NMOS
c_fine_b         fine_b       vss          {0.15f*cscale*wscale}
Ngate_in_n       enable1      fine_b       gate_x       vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ 2 fins: holds the enable for one pulse
Ngate_in_p       enable1      clk_fine     gate_x       vdd  pmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ as Ngate_in_n
Ngate_out_n      gate_xb      gate_x       vss          vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ 2 fins: holds the enable for one pulse
Ngate_out_p      gate_xb      gate_x       vdd          vdd  pmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ as Ngate_out_n
Ngate_keep_n     gate_x       gate_xb      vss          vss  nmos_rvt  l=20n nfin=1   asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ 1 fin rvt: keeper the gate overrides
Ngate_keep_p     gate_x       gate_xb      vdd          vdd  pmos_rvt  l=20n nfin=1   asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ 1 fin rvt: keeper the gate overrides
c_gate_x         gate_x       vss          {0.15f*cscale*wscale}
c_gate_xb        gate_xb      vss          {0.15f*cscale*wscale}
Ngate_n0         mon_b        clk_fine     gate_s1      vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ 4 fins: drives the output stage
Ngate_n1         gate_s1      gate_xb      vss          vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ as Ngate_n0
Ngate_p0         mon_b        clk_fine     vdd          vdd  pmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ 4 fins: balances the NMOS pair
Ngate_p1         mon_b        gate_xb      vdd          vdd  pmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ as Ngate_p0
c_mon_b          mon_b        vss          {0.15f*cscale*wscale}
c_gate_s1        gate_s1      vss          {0.15f*cscale*wscale}
Nclkmon_n        clk_mon      mon_b        vss          vss  nmos_lvt  l=20n nfin=8   asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07        $ 8 fins: monitor slicer clock, about 5 fF
Nclkmon_p        clk_mon      mon_b        vdd          vdd  pmos_lvt  l=20n nfin=10  asej=7.29e-15 adej=7.29e-15 psej=5.94e-07 pdej=5.94e-07          $ balances the NMOS
c_clk_mon        clk_mon      vss          {0.15f*cscale*wscale}

* ----------------------------------------------------------------------------
* Hold latch
* ----------------------------------------------------------------------------
* Transparent while clk_mon is low, so its output moves only after the slicer
* has decided and at the same time for every input level.
Nhold_in_n       mon_q        mon_b        hold_x       vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ 2 fins: holds mon_q while the slicer decides
Nhold_in_p       mon_q        clk_mon      hold_x       vdd  pmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ as Nhold_in_n
Nhold_out_n      hold_xb      hold_x       vss          vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ 2 fins: holds mon_q while the slicer decides
Nhold_out_p      hold_xb      hold_x       vdd          vdd  pmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ as Nhold_out_n
Nhold_keep_n     hold_x       hold_xb      vss          vss  nmos_rvt  l=20n nfin=1   asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ 1 fin rvt: keeper the gate overrides
Nhold_keep_p     hold_x       hold_xb      vdd          vdd  pmos_rvt  l=20n nfin=1   asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ 1 fin rvt: keeper the gate overrides
c_hold_x         hold_x       vss          {0.15f*cscale*wscale}
c_hold_xb        hold_xb      vss          {0.15f*cscale*wscale}

* ----------------------------------------------------------------------------
* Capture flop
* ----------------------------------------------------------------------------
Nwordb_n         word_b       clk_word     vss          vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ 2 fins: word clock complement
Nwordb_p         word_b       clk_word     vdd          vdd  pmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ balances the NMOS
Nedgeb_n         edge_b       edge         vss          vss  nmos_lvt  l=20n nfin=1   asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ 1 fin: static select
Nedgeb_p         edge_b       edge         vdd          vdd  pmos_lvt  l=20n nfin=1   asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ 1 fin: static select
* A high edge input moves the capture to the falling edge of clk_word.
Npickrise_n      clk_word     edge_b       pick         vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ 2 fins: passes clk_word
Npickrise_p      clk_word     edge         pick         vdd  pmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ as Npickrise_n
Npickfall_n      word_b       edge         pick         vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ 2 fins: passes its complement
Npickfall_p      word_b       edge_b       pick         vdd  pmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ as Npickfall_n
Ncapckb_n        cap_ckb      pick         vss          vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ 2 fins: four latch gates
Ncapckb_p        cap_ckb      pick         vdd          vdd  pmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ balances the NMOS
Ncapck_n         cap_ck       cap_ckb      vss          vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ 2 fins: four latch gates
Ncapck_p         cap_ck       cap_ckb      vdd          vdd  pmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ balances the NMOS
c_word_b         word_b       vss          {0.15f*cscale*wscale}
c_edge_b         edge_b       vss          {0.15f*cscale*wscale}
c_pick           pick         vss          {0.15f*cscale*wscale}
c_cap_ck         cap_ck       vss          {0.15f*cscale*wscale}
c_cap_ckb        cap_ckb      vss          {0.15f*cscale*wscale}
Ncapture_m_in_n  hold_xb      cap_ckb      capture_m_x  vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ 2 fins: 1.5625 GHz capture
Ncapture_m_in_p  hold_xb      cap_ck       capture_m_x  vdd  pmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ as Ncapture_m_in_n
Ncapture_m_out_n capture_m_xb capture_m_x  vss          vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ 2 fins: 1.5625 GHz capture
Ncapture_m_out_p capture_m_xb capture_m_x  vdd          vdd  pmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ as Ncapture_m_out_n
Ncapture_m_keep_n capture_m_x  capture_m_xb vss          vss  nmos_rvt  l=20n nfin=1   asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07         $ 1 fin rvt: keeper the gate overrides
Ncapture_m_keep_p capture_m_x  capture_m_xb vdd          vdd  pmos_rvt  l=20n nfin=1   asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07         $ 1 fin rvt: keeper the gate overrides
c_capture_m_x    capture_m_x  vss          {0.15f*cscale*wscale}
Ncapture_s_in_n  capture_m_xb cap_ck       capture_s_x  vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ 2 fins: 1.5625 GHz capture
Ncapture_s_in_p  capture_m_xb cap_ckb      capture_s_x  vdd  pmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ as Ncapture_s_in_n
Ncapture_s_out_n capture_s_xb capture_s_x  vss          vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ 2 fins: 1.5625 GHz capture
Ncapture_s_out_p capture_s_xb capture_s_x  vdd          vdd  pmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ as Ncapture_s_out_n
Ncapture_s_keep_n capture_s_x  capture_s_xb vss          vss  nmos_rvt  l=20n nfin=1   asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07         $ 1 fin rvt: keeper the gate overrides
Ncapture_s_keep_p capture_s_x  capture_s_xb vdd          vdd  pmos_rvt  l=20n nfin=1   asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07         $ 1 fin rvt: keeper the gate overrides
c_capture_s_x    capture_s_x  vss          {0.15f*cscale*wscale}
c_capture_m_xb   capture_m_xb vss          {0.15f*cscale*wscale}
c_capture_s_xb   capture_s_xb vss          {0.15f*cscale*wscale}
Nbit_n           mon_bit      capture_s_xb vss          vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ 2 fins: drives the logic input
Nbit_p           mon_bit      capture_s_xb vdd          vdd  pmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ balances the NMOS
c_mon_bit        mon_bit      vss          {0.15f*cscale*wscale}

.ends monitor_clk
