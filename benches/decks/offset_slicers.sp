offset bench: slicers on the summing node's Thevenin equivalent, one seed
* ============================================================================
* offset_slicers.sp  data and monitor slicers of one seed for the replay
* ============================================================================
* A circuit without control, sourced by offset_replay.sp. offset_seed.inc
* holds the corner and the seed's netlist,
* offset_clock.inc the monitor clock of the seed's phase_mux, fine_delay and
* monitor_clk, offset_search.inc the settings of the run and
* offset_nodes.inc the node sets of every decision.
.include offset_seed.inc
.include offset_clock.inc
.include offset_search.inc
.options rshunt=1e10 num_threads=1
Vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Summing node
* ----------------------------------------------------------------------------
* The summing load and VTGAs as their open-circuit voltage at the present
* codes, set by the replay, behind the node's own resistance (z_self) and
* the coupling from the other side's current (z_mutual), which the
* common-mode loop makes negative, and a capacitance a side, all measured
* on offset_sum.sp at sofs 0.
Vnode_p  thev_p  0       0.5
Vnode_n  thev_n  0       0.5
Hnode_p  cross_p thev_p  Vamm_n 40
Hnode_n  cross_n thev_n  Vamm_p 40
Rnode_p  cross_p amm_p   150
Rnode_n  cross_n amm_n   150
Vamm_p   amm_p   sum_p   0
Vamm_n   amm_n   sum_n   0
Cnode_p  sum_p   0       50f
Cnode_n  sum_n   0       50f
* differential current of the residual searches, positive raising sum_p
Iinject   sum_n   sum_p   dc 0

* settings of the run, read by the replay as source values
Vlsb_mode   lsb_mode   0 {lsb_mode}
Vresolution resolution 0 {resolution_mv}
Vreach      reach      0 {reach_ua}

* ----------------------------------------------------------------------------
* Codes
* ----------------------------------------------------------------------------
* Each signed code is one source in volts (code 5 is 5 V), split here into
* sign and magnitude bits, so a search alters one source a step.
Vofse_code ofse_code 0 0
Vofso_code ofso_code 0 0
Vthr_code  thr_code  0 0
Vcal       cal       0 0
.func sign_bit(c) {vdd * (c < -0.5 ? 1 : 0)}
.func magnitude_bit(c, k) {vdd * (floor((abs(c) + 0.5) / pow(2, k)) - 2 * floor((abs(c) + 0.5) / pow(2, k + 1)))}
Bofse5 ofse5 0 V = sign_bit(v(ofse_code))
Bofse4 ofse4 0 V = magnitude_bit(v(ofse_code), 4)
Bofse3 ofse3 0 V = magnitude_bit(v(ofse_code), 3)
Bofse2 ofse2 0 V = magnitude_bit(v(ofse_code), 2)
Bofse1 ofse1 0 V = magnitude_bit(v(ofse_code), 1)
Bofse0 ofse0 0 V = magnitude_bit(v(ofse_code), 0)
Bofso5 ofso5 0 V = sign_bit(v(ofso_code))
Bofso4 ofso4 0 V = magnitude_bit(v(ofso_code), 4)
Bofso3 ofso3 0 V = magnitude_bit(v(ofso_code), 3)
Bofso2 ofso2 0 V = magnitude_bit(v(ofso_code), 2)
Bofso1 ofso1 0 V = magnitude_bit(v(ofso_code), 1)
Bofso0 ofso0 0 V = magnitude_bit(v(ofso_code), 0)
Bthr5 thr5 0 V = sign_bit(v(thr_code))
Bthr4 thr4 0 V = magnitude_bit(v(thr_code), 4)
Bthr3 thr3 0 V = magnitude_bit(v(thr_code), 3)
Bthr2 thr2 0 V = magnitude_bit(v(thr_code), 2)
Bthr1 thr1 0 V = magnitude_bit(v(thr_code), 1)
Bthr0 thr0 0 V = magnitude_bit(v(thr_code), 0)

* ----------------------------------------------------------------------------
* Clocks and slicers
* ----------------------------------------------------------------------------
* clk_d0 rises through half the supply at 20 ps and clk_d180 at 100 ps. The
* monitor clock is the seed's own gated pulse, replayed into the clock pin
* for a monitor decision and held low for a data decision, as in three
* cycles of four in the lane.
Vclk_d0s   clk_d0_s   0 PULSE(0 {vdd} 10p 20p 20p 60p 160p)
Rclk_d0s   clk_d0_s   clk_d0 50
Vclk_d180s clk_d180_s 0 PULSE(0 {vdd} 90p 20p 20p 60p 160p)
Rclk_d180s clk_d180_s clk_d180 50
Vmonitor_on monitor_on 0 0
Bclk_mon   clk_mon    0 V = v(monitor_on) * v(mon_replica)
xclk0   clk_d0   clk0   vdd 0 clk_rx_xclk0
xclk180 clk_d180 clk180 vdd 0 clk_rx_xclk180
xeven sum_p sum_n clk0    cal ofse5 ofse4 ofse3 ofse2 ofse1 ofse0 d_even d_even_b vdd 0 slicer_xeven
xodd  sum_p sum_n clk180  cal ofso5 ofso4 ofso3 ofso2 ofso1 ofso0 d_odd  d_odd_b  vdd 0 slicer_xodd
xmon  sum_p sum_n clk_mon thr5 thr4 thr3 thr2 thr1 thr0 mon_q mon_q_b vdd 0 monitor_slicer_xmon
Cdeven d_even 0 3f
Cdodd  d_odd  0 3f
Cmon   mon_q  0 3f

* The output latches start set: without mismatch they sit balanced and no
* Newton step leaves that point (design failures 8.1).
.nodeset v(d_even)={vdd} v(d_even_b)=0 v(d_odd)={vdd} v(d_odd_b)=0

* node sets of the settled point, with the inverted code bits following the
* ns_ codes that the replay sets before each reset
.include offset_nodes.inc
.end
