* data-slicer trim step at trims -8 and +8
* ============================================================================
* slicer_trim.sp  data-slicer trim steps from one input ramp
* ============================================================================
.include @HEADER@
.include @NETLIST@
.options num_threads=1 rshunt=1e10

* ----------------------------------------------------------------------------
* Supply and bench clocks
* ----------------------------------------------------------------------------
* clk_d0 crosses half the supply at 100 ps + k * 160 ps, clk_d180 80 ps later
Vdd        vdd        0  {vdd}
Vclk_d0s   clk_d0_s   0  PULSE(0 {vdd} 90p 20p 20p 60p 160p)
Rclk_d0s   clk_d0_s   clk_d0    50
Vclk_d180s clk_d180_s 0  PULSE(0 {vdd} 170p 20p 20p 60p 160p)
Rclk_d180s clk_d180_s clk_d180  50
xclk0      clk_d0     clk0      vdd 0 clk_rx
xclk180    clk_d180   clk180    vdd 0 clk_rx

* ----------------------------------------------------------------------------
* Trim codes
* ----------------------------------------------------------------------------
* Codes -8 and +8 differ in the sign bit alone. The first run sets the even
* slicer to -8 and the odd one to +8, the second run swaps them.
Vsign_even sign_even  0  {vdd}
Vsign_odd  sign_odd   0  0
Vmagnitude magnitude  0  {vdd}

* ----------------------------------------------------------------------------
* Summing node and ramp
* ----------------------------------------------------------------------------
* Both slicers share one summing-node model (334 ohm and 15 fF a side) at the
* common mode that the summing load's loop holds, 0.76 of vdd. The ramp runs
* 0.5 mV a cycle through 14 to 34 mV on each side, where trims of -8 and +8
* put the flips of a 2 to 4 mV step, and 2.5 to 7 mV a cycle elsewhere.
Vdiff      diff       0  PWL(0 -44m 420p -44m 1060p -34m 7460p -14m 8100p 14m 14500p 34m 15140p 44m)
Bdrive_p   drive_p    0  V = 0.76 * v(vdd) + v(diff) / 2
Bdrive_n   drive_n    0  V = 0.76 * v(vdd) - v(diff) / 2
Rsum_p     drive_p    sum_p     {334*rscale}
Rsum_n     drive_n    sum_n     {334*rscale}
Csum_p     sum_p      0         {15f*cscale}
Csum_n     sum_n      0         {15f*cscale}

* ----------------------------------------------------------------------------
* Data slicers
* ----------------------------------------------------------------------------
xeven      sum_p sum_n clk0   0 sign_even 0 magnitude 0 0 0 d_even d_even_b vdd 0 slicer
xodd       sum_p sum_n clk180 0 sign_odd  0 magnitude 0 0 0 d_odd  d_odd_b  vdd 0 slicer
Cdeven     d_even     0  3f
Cdodd      d_odd      0  3f

* ----------------------------------------------------------------------------
* Flips
* ----------------------------------------------------------------------------
* Each decision is read 100 ps after its slicer's clock crosses half the
* supply, and its input is the summing-node differential at that crossing.
* A flip lies halfway between the last input of one decision and the first
* of the other. Every slicer must flip exactly once in each run.
.control
let flips = vector(4) * 0
let changes = vector(4) * 0
let run = 0
while run lt 2
  if run = 1
    let supply = v(vdd)[0]
    alter vsign_even dc = 0
    alter vsign_odd dc = $&supply
  end
  tran 1p 15300p 0 4p
  let half = v(vdd)[0] / 2
  let vd = v(sum_p) - v(sum_n)
  let slicer = 0
  while slicer lt 2
    let slot = 2 * run + slicer
    let k = 3
    let previous = -1
    let last = 0
    while k lt 95
      if slicer = 0
        meas tran instant when v(clk0)=$&half rise=$&k
      else
        meas tran instant when v(clk180)=$&half rise=$&k
      end
      let read = instant + 100e-12
      meas tran level find vd at=$&instant
      if slicer = 0
        meas tran output find v(d_even) at=$&read
      else
        meas tran output find v(d_odd) at=$&read
      end
      let decision = output gt half
      if previous ge 0
        if decision ne previous
          let changes[slot] = changes[slot] + 1
          let flips[slot] = (last + level) / 2
        end
      end
      let previous = decision
      let last = level
      let k = k + 1
    end
    let slicer = slicer + 1
  end
  let run = run + 1
end
let step_even = (flips[0] - flips[2]) / 16 * 1000
let step_odd = (flips[3] - flips[1]) / 16 * 1000
let step_min = step_even
let step_max = step_odd
if step_odd lt step_even
  let step_min = step_odd
  let step_max = step_even
end
echo flips_even_odd_mv $&flips
echo flip_counts $&changes
if changes[0] = 1 & changes[1] = 1 & changes[2] = 1 & changes[3] = 1
  echo step_even_mv = $&step_even
  echo step_odd_mv = $&step_odd
  echo step_min_mv = $&step_min
  echo step_max_mv = $&step_max
  echo trim complete
else
  echo error: a slicer did not flip exactly once in a run
end
.endc
.end
