offset bench: monitor clock of one seed through phase_mux, fine_delay and monitor_clk
* ============================================================================
* offset_clock.sp  gated monitor clock at phase and fine codes 0, one seed
* ============================================================================
* offset_seed.inc holds the corner, the seed's netlist and its points. The
* monitor slicer loads the clock as in the lane; its input sits at the
* seed's weight-0 summing node.
.include offset_seed.inc
.options rshunt=1e10 num_threads=1
Vdd vdd 0 {vdd}
Vsum_p sum_p 0 {v_p_zero}
Vsum_n sum_n 0 {v_n_zero}

* ----------------------------------------------------------------------------
* Phases and word clock
* ----------------------------------------------------------------------------
* Eight phases 20 ps apart behind 50 ohm, phase0 crossing at 100 ps, with
* every phase at its value at time 0 for the operating point, as in the
* kickback bench (design failures 8.6); smooth edges set no breakpoints.
Bphase0 phase0_s 0 V = {vdd}/2*(1+tanh(2.8*sin(2*pi*(time-100e-12)/160e-12)))
Bphase1 phase1_s 0 V = {vdd}/2*(1+tanh(2.8*sin(2*pi*(time-120e-12)/160e-12)))
Bphase2 phase2_s 0 V = {vdd}/2*(1+tanh(2.8*sin(2*pi*(time-140e-12)/160e-12)))
Bphase3 phase3_s 0 V = {vdd}/2*(1+tanh(2.8*sin(2*pi*(time-160e-12)/160e-12)))
Bphase4 phase4_s 0 V = {vdd}/2*(1+tanh(2.8*sin(2*pi*(time-180e-12)/160e-12)))
Bphase5 phase5_s 0 V = {vdd}/2*(1+tanh(2.8*sin(2*pi*(time-200e-12)/160e-12)))
Bphase6 phase6_s 0 V = {vdd}/2*(1+tanh(2.8*sin(2*pi*(time-220e-12)/160e-12)))
Bphase7 phase7_s 0 V = {vdd}/2*(1+tanh(2.8*sin(2*pi*(time-240e-12)/160e-12)))
Rphase0 phase0_s phase0 50
Rphase1 phase1_s phase1 50
Rphase2 phase2_s phase2 50
Rphase3 phase3_s phase3 50
Rphase4 phase4_s phase4 50
Rphase5 phase5_s phase5 50
Rphase6 phase6_s phase6 50
Rphase7 phase7_s phase7 50
Vword   clk_word_s 0 PULSE(0 {vdd} 290p 20p 20p 300p 640p)
Rword   clk_word_s clk_word 50
Cword   clk_word 0 2f

* ----------------------------------------------------------------------------
* Monitor clock path and slicer
* ----------------------------------------------------------------------------
Vph2   ph2   0 0
Vph1   ph1   0 0
Vph0   ph0   0 0
Vfine3 fine3 0 0
Vfine2 fine2 0 0
Vfine1 fine1 0 0
Vfine0 fine0 0 0
Vedge  edge  0 0
Vthr   thr   0 0
xphase  phase7 phase6 phase5 phase4 phase3 phase2 phase1 phase0 ph2 ph1 ph0 clk_sel vdd 0 phase_mux_xphase
xfine   clk_sel fine3 fine2 fine1 fine0 clk_fine vdd 0 fine_delay_xfine
xmonclk clk_sel clk_fine clk_word edge mon_q mon_bit clk_mon vdd 0 monitor_clk_xmonclk
xmon    sum_p sum_n clk_mon thr thr thr thr thr thr mon_q mon_q_b vdd 0 monitor_slicer_xmon
Cmon    mon_q   0 3f
Cbit    mon_bit 0 1f

.control
tran 1p 680p 0 4p
set wr_singlescale
wrdata offset_clock.txt v(clk_mon)
echo clock complete
.endc
.end
