* ============================================================================
* vtga_fixture.sp  instruments and loads around the FFE for the vtga bench
* ============================================================================
* The code and generator sources are written by vtga.sh as PWL waveforms.

* ----------------------------------------------------------------------------
* Supplies and bias reference
* ----------------------------------------------------------------------------
* The supplies ramp up over 3 ns and the transient starts from zero (uic),
* because the operating point of the whole FFE does not converge. A faster
* ramp, or trapezoidal integration, stalls the power-up at the cold corners.
Vdd         vdd       0         pwl(0 0 3n {vdd})
Vss         vss       0         0
Vbsup       vbsup     0         pwl(0 0 3n {vdd})
Ibias       vbsup     ibias_in  100u
Rbias       vbsup     ibias_in  1Meg
Cbias       vbsup     ibias_in  10f

* ----------------------------------------------------------------------------
* Generator
* ----------------------------------------------------------------------------
* One floating source between the two 50 ohm arms keeps the pads at the
* common mode that rx_term sets, as the off-chip coupling does.
Rgen_p      gen_p     pad_p     50
Rgen_n      gen_n     pad_n     50

* ----------------------------------------------------------------------------
* Equaliser and summing-node loads
* ----------------------------------------------------------------------------
xffe pad_p pad_n sum_p sum_n
+ w0_4 w0_3 w0_2 w0_1 w0_0  w1_4 w1_3 w1_2 w1_1 w1_0
+ w2_4 w2_3 w2_2 w2_1 w2_0  w3_4 w3_3 w3_2 w3_1 w3_0
+ dly5 dly4 dly3 dly2 dly1 dly0  tap_en3 tap_en2 tap_en1 tap_en0
+ sofs5 sofs4 sofs3 sofs2 sofs1 sofs0  ibias_in vdd vss ffe

* clocks held low, offset and threshold codes at zero
xeven       sum_p sum_n vss vss vss vss vss vss vss vss even_q even_qb vdd vss slicer
xodd        sum_p sum_n vss vss vss vss vss vss vss vss odd_q odd_qb vdd vss slicer
xmonitor    sum_p sum_n vss vss vss vss vss vss vss monitor_q monitor_qb vdd vss monitor_slicer

* With their clocks low the slicers never decide, so from a zero start their
* SR latches power up exactly balanced. The first differential step at the
* summing node then sets all three regenerating from that balance point, and
* ngspice stops there with 'timestep too small' at ss_cold. A start of 0.3 V
* on q lets each latch settle high during the supply ramp instead.
.ic v(even_q)=0.3 v(odd_q)=0.3 v(monitor_q)=0.3

* ----------------------------------------------------------------------------
* Fixed codes
* ----------------------------------------------------------------------------
Vtap_en1    tap_en1   0         pwl(0 0 3n {vdd})
Vtap_en0    tap_en0   0         pwl(0 0 3n {vdd})

* delay code at mid range (100000), offset DAC at zero
Vdly5       dly5      0         pwl(0 0 3n {vdd})
Vdly4       dly4      0         0
Vdly3       dly3      0         0
Vdly2       dly2      0         0
Vdly1       dly1      0         0
Vdly0       dly0      0         0
Vsofs5      sofs5     0         0
Vsofs4      sofs4     0         0
Vsofs3      sofs3     0         0
Vsofs2      sofs2     0         0
Vsofs1      sofs1     0         0
Vsofs0      sofs0     0         0

* rshunt keeps nodes that only switched-off devices reach defined, such as
* the slicer tails with their clocks held low.
.options klu method=gear rshunt=1e10
