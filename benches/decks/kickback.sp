* data-slicer thresholds with the monitor slicer firing and still
* ============================================================================
* kickback.sp  monitor kickback on the data slicers' thresholds
* ============================================================================
.include @HEADER@
.include @NETLIST@
.options num_threads=1 rshunt=1e10

* ----------------------------------------------------------------------------
* Supplies and codes
* ----------------------------------------------------------------------------
* Four taps on, offset DAC and trims at 0. The monitor threshold sits at code
* +16, far above the data slicers' threshold, so the monitor decides the same
* way at every instant and its kick keeps one sign, as in a scan of the eye.
Vdd        vdd        0  {vdd}
Vbsup      vbsup      0  {vdd}
Ibias      vbsup      ibias_in  100u
Rbias      vbsup      ibias_in  1Meg
Cbias      vbsup      ibias_in  10f
Vtap_en    tap_en     0  {vdd}
Vzero      zero       0  0
Vthr4      thr4       0  {vdd}
Vedge      edge       0  0

* ----------------------------------------------------------------------------
* Summing node
* ----------------------------------------------------------------------------
* The VTGAs at rest are their tail currents, 0.39 mA a side each at tt. The
* whole FFE draws 1.44 to 1.62 mA a side over the corners, and the load's
* common-mode loop takes up the difference: the node sits within 2 mV of the
* whole FFE's common mode at every corner. The VTGAs' drain capacitance is
* left out, so the kick is if anything overstated.
xbias      ibias_in ib_dl2 ib_dl1 ib_dl0 ib_vtga3 ib_vtga2 ib_vtga1 ib_vtga0 ib_sum ib_misc vdd 0 bias
xsum       sum_p sum_n tap_en tap_en tap_en tap_en zero zero zero zero zero zero ib_sum vdd 0 sum_load
Itap_p     sum_p      0  1.57m
Itap_n     sum_n      0  1.57m

* ----------------------------------------------------------------------------
* Data clocks and slicers
* ----------------------------------------------------------------------------
* clk_d0 crosses half the supply at 100 ps + k * 160 ps, clk_d180 80 ps later
Vclk_d0s   clk_d0_s   0  PULSE(0 {vdd} 90p 20p 20p 60p 160p)
Rclk_d0s   clk_d0_s   clk_d0    50
Vclk_d180s clk_d180_s 0  PULSE(0 {vdd} 170p 20p 20p 60p 160p)
Rclk_d180s clk_d180_s clk_d180  50
xclk0      clk_d0     clk0      vdd 0 clk_rx
xclk180    clk_d180   clk180    vdd 0 clk_rx

xeven      sum_p sum_n clk0    zero zero zero zero zero zero zero d_even d_even_b vdd 0 slicer
xodd       sum_p sum_n clk180  zero zero zero zero zero zero zero d_odd  d_odd_b  vdd 0 slicer
xmon       sum_p sum_n clk_mon zero thr4 zero zero zero zero mon_q mon_q_b vdd 0 monitor_slicer
Cdeven     d_even     0  3f
Cdodd      d_odd      0  3f

* ----------------------------------------------------------------------------
* Monitor clock
* ----------------------------------------------------------------------------
* Eight phases 20 ps apart behind 50 ohm, phase0 rising with clk_d0, through
* the phase multiplexer, fine delay and clock gate of the lane. The operating
* point takes every phase at its value at time 0, as in the lane, because with
* all phases low it did not converge at ss_cold. The phases then fall within
* 30 ps and stay low, the still clock, until the stepper's run goes high.
Vstart     start      0  PWL(0 1 10p 1 30p 0)
Bphase0    phase0_s   0  V = {vdd} / 2 * max(v(run_u), v(start)) * (1 + tanh(2.8 * sin(2 * pi * (time - 100e-12) / 160e-12)))
Bphase1    phase1_s   0  V = {vdd} / 2 * max(v(run_u), v(start)) * (1 + tanh(2.8 * sin(2 * pi * (time - 120e-12) / 160e-12)))
Bphase2    phase2_s   0  V = {vdd} / 2 * max(v(run_u), v(start)) * (1 + tanh(2.8 * sin(2 * pi * (time - 140e-12) / 160e-12)))
Bphase3    phase3_s   0  V = {vdd} / 2 * max(v(run_u), v(start)) * (1 + tanh(2.8 * sin(2 * pi * (time - 160e-12) / 160e-12)))
Bphase4    phase4_s   0  V = {vdd} / 2 * max(v(run_u), v(start)) * (1 + tanh(2.8 * sin(2 * pi * (time - 180e-12) / 160e-12)))
Bphase5    phase5_s   0  V = {vdd} / 2 * max(v(run_u), v(start)) * (1 + tanh(2.8 * sin(2 * pi * (time - 200e-12) / 160e-12)))
Bphase6    phase6_s   0  V = {vdd} / 2 * max(v(run_u), v(start)) * (1 + tanh(2.8 * sin(2 * pi * (time - 220e-12) / 160e-12)))
Bphase7    phase7_s   0  V = {vdd} / 2 * max(v(run_u), v(start)) * (1 + tanh(2.8 * sin(2 * pi * (time - 240e-12) / 160e-12)))
Rphase0    phase0_s   phase0    50
Rphase1    phase1_s   phase1    50
Rphase2    phase2_s   phase2    50
Rphase3    phase3_s   phase3    50
Rphase4    phase4_s   phase4    50
Rphase5    phase5_s   phase5    50
Rphase6    phase6_s   phase6    50
Rphase7    phase7_s   phase7    50
Vword      clk_word_s 0  PULSE(0 {vdd} 290p 20p 20p 300p 640p)
Rword      clk_word_s clk_word  50
Cword      clk_word   0  2f
Cbit       mon_bit    0  1f

xphase     phase7 phase6 phase5 phase4 phase3 phase2 phase1 phase0 ph2 ph1 ph0 clk_sel vdd 0 phase_mux
xfine      clk_sel zero zero zero zero clk_fine vdd 0 fine_delay
xmonclk    clk_sel clk_fine clk_word edge mon_q mon_bit clk_mon vdd 0 monitor_clk

* ----------------------------------------------------------------------------
* Stepper
* ----------------------------------------------------------------------------
* A tick 40 ps after every data-clock edge. The stepper's level code drives
* 0.3 uA a code across the summing node, near 0.18 mV of its differential.
Vtick      tick       0  PULSE(0 {vdd} 130p 20p 20p 20p 80p)
asense     [tick d_even d_odd] [tick_d d_even_d d_odd_d] sense_bridge
.model sense_bridge adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-12 fall_delay=1e-12)
astep      [tick_d d_even_d d_odd_d] [run_d ph2_d ph1_d ph0_d l7_d l6_d l5_d l4_d l3_d l2_d l1_d l0_d] stepper
* ngspice lowers the case of the deck, so the stepper is named from the run folder
.model stepper d_cosim simulation="ivlng" lib_args=["libvvp", "@IVLNG@"] sim_args=["kickback_stepper.vvp"] delay=1e-12
acode      [run_d ph2_d ph1_d ph0_d l7_d l6_d l5_d l4_d l3_d l2_d l1_d l0_d]
+          [run_u ph2_u ph1_u ph0_u l7 l6 l5 l4 l3 l2 l1 l0] code_bridge
.model code_bridge dac_bridge(out_low=0 out_high=1 t_rise=10e-12 t_fall=10e-12)
Bph2       ph2        0  V = {vdd} * v(ph2_u)
Bph1       ph1        0  V = {vdd} * v(ph1_u)
Bph0       ph0        0  V = {vdd} * v(ph0_u)

Bdrive     sum_n      sum_p  I = 0.3u * (128 * v(l7) + 64 * v(l6) + 32 * v(l5) + 16 * v(l4)
+                                + 8 * v(l3) + 4 * v(l2) + 2 * v(l1) + v(l0) - 128)
Iprobe     sum_n      sum_p  dc 0 ac 1

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
* Two frames of start, six of the still search, then for each phase code one
* frame to settle and five of search. The stepper's summary is read from its
* outputs 40 ps after the ticks at 36.06 ns and on. The co-simulation runs
* once a session, so the node resistance that turns codes into mV comes from
* an AC point after the transient. Each threshold is known to within one
* code, so a shift is printed as the largest that its two searches allow,
* half codes plus one code, beside the estimate.
.control
tran 1p 36840p 0 4p
let code = 128 * v(l7) + 64 * v(l6) + 32 * v(l5) + 16 * v(l4) + 8 * v(l3) + 4 * v(l2) + 2 * v(l1) + v(l0)
let phase = 4 * v(ph2_u) + 2 * v(ph1_u) + v(ph0_u)
let shifts = vector(10) * 0
let index = 0
while index lt 10
  let instant = 36100e-12 + index * 80e-12
  meas tran value find code at=$&instant
  let shifts[index] = value
  let index = index + 1
end
meas tran worst_phase find phase at=36820e-12
meas tran worst_odd find v(run_u) at=36820e-12
let common_mode = (v(sum_p) + v(sum_n)) / 2
meas tran common find common_mode at=1e-9

ac lin 1 100meg 100meg
let resistance = real(v(sum_p) - v(sum_n))
let lsb = 0.3e-6 * resistance * 1000
let bounds = (tran1.shifts / 2 + 1) * lsb
echo summing_node_r_ohm = $&resistance
echo summing_node_cm_v = $&tran1.common
echo code_mv = $&lsb
let value = bounds[0]
echo phase0_max_mv = $&value
let value = bounds[1]
echo phase1_max_mv = $&value
let value = bounds[2]
echo phase2_max_mv = $&value
let value = bounds[3]
echo phase3_max_mv = $&value
let value = bounds[4]
echo phase4_max_mv = $&value
let value = bounds[5]
echo phase5_max_mv = $&value
let value = bounds[6]
echo phase6_max_mv = $&value
let value = bounds[7]
echo phase7_max_mv = $&value
let value = tran1.shifts[8] / 2 * lsb
echo kickback_estimate_mv = $&value
let value = bounds[8]
echo kickback_max_mv = $&value
let value = tran1.worst_phase
echo kickback_phase = $&value
let value = tran1.worst_odd
echo kickback_slicer_odd = $&value
let value = tran1.shifts[9]
echo search_edges = $&value
echo kickback complete
.endc
.end
