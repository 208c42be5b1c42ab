offset bench: trim searches of one seed replayed from settled points
* ============================================================================
* offset_replay.sp  every search decision of one seed from its settled point
* ============================================================================
* Run in the seed's folder. offset_sum.sp gives the summing node at any sofs
* code and weight set, offset_slicers.sp the slicers on that node's
* Thevenin equivalent, with the run's settings from offset_search.inc.
* Circuit 1 is the last one read.
.control
source benches/decks/offset_sum.sp
source benches/decks/offset_slicers.sp

* ----------------------------------------------------------------------------
* Search state, kept in the const plot so that every run can read it
* ----------------------------------------------------------------------------
setplot const
let supply = 0
let half = 0
let lsb_mode = 0
let search = 1
let bit = 5
let sar_a = 0
let sar_b = 0
let ofse = 0
let ofso = 0
let sofs = 0
let thr = 0
let cal_on = 1
let trained_on = 0
let monitor_on = 0
let decisions = 0
let sum_points = 0
let trim0 = 0
let trim1 = 0
let sofs_cal = 0
let thr_zero = 0
let swing_low = 0
let sofs_trained = 0
let ofs0_final = 0
let ofs1_final = 0
let walking_a = 0
let walking_b = 0
let first_a = 0
let first_b = 0
let qe = 0
let qo = 0
let qm = 0
let ok = 0
let attempt = 0
let finished = 0
let known = vector(126) * 0
let node_p = vector(126) * 0
let node_n = vector(126) * 0
let resolution_mv = 0
let reach_ua = 0
let qd = 0
let nd = 0
let self_p = 0
let mutual_p = 0
let walk_start = 0
let walk_dir = 0
let walk_last = 0
let walk_low = 0
let walk_high = 0
let walk_step = 0
let walk_known = 0
let walk_probe = 0
let walk_code = 0
let walk_next = 0
let walk_target = 0
let walk_guess = 0
let walk_tight = 0
let walk_lean = vector(64) * 0
let walk_least = vector(64) * 0
let z_self = vector(2) * 0
let r_side = vector(2) * 0
let h_side = vector(2) * 0
let plain_sides = 0
let plain_retries = 0
let sum_ok = 0
let stop_time = 0
let step_limit = 4e-12
let retry_steps = vector(5)
compose retry_steps values 4e-12 4e-12 3e-12 1e-12 4e-12
let z_mutual = vector(2) * 0
let node_c = vector(2) * 0
let row = 0

* ----------------------------------------------------------------------------
* Node impedance at sofs 0, weights 0 and trained
* ----------------------------------------------------------------------------
* Z11 and Z21 from a current into each side in turn, averaged, at 100 MHz;
* the capacitance a side from the differential admittance at 5 GHz.
let const.supply = @vdd[dc]
let const.half = @vdd[dc] / 2
let const.lsb_mode = @vlsb_mode[dc]
let const.resolution_mv = @vresolution[dc]
let const.reach_ua = @vreach[dc]
setcirc 2
let set = 0
while set lt 1.5
  let trainedv = set * supply
  alter vtrained dc = $&trainedv
  alter vsofs_code dc = 0
  op
  let vd = (v(sum_p) - v(sum_n)) * 1e3
  echo sofs0_mv $&set $&vd
  let const.node_p[31 + 63 * set] = v(sum_p)
  let const.node_n[31 + 63 * set] = v(sum_n)
  let const.known[31 + 63 * set] = 1
  let const.sum_points = const.sum_points + 1
  alter idiff acmag = 0
  alter icm_p acmag = 1
  ac lin 1 100meg 100meg
  let const.self_p = real(v(sum_p))
  let const.mutual_p = real(v(sum_n))
  alter icm_p acmag = 0
  alter icm_n acmag = 1
  ac lin 1 100meg 100meg
  let const.z_self[set] = (const.self_p + real(v(sum_n))) / 2
  let const.z_mutual[set] = (const.mutual_p + real(v(sum_p))) / 2
  alter icm_n acmag = 0
  alter idiff acmag = 1
  ac lin 1 5g 5g
  let y = 1 / (v(sum_p) - v(sum_n))
  let const.node_c[set] = 2 * imag(y) / (2 * pi * 5e9)
  let zs = const.z_self[set]
  let zm = const.z_mutual[set]
  let zc = const.node_c[set]
  echo node_impedance $&set $&zs $&zm $&zc
  * A side-to-side term that leaves the common mode without a positive
  * resistance stops the transients (design failures 8.20). The node then
  * takes a plain resistance a side, the differential half, which keeps the
  * differential drive and, with no DC current into the slicers, the DC
  * common mode.
  let const.r_side[set] = zs
  let const.h_side[set] = - zm
  if zs + zm lt 0
    let const.r_side[set] = zs - zm
    let const.h_side[set] = 0
    let const.plain_sides = const.plain_sides + 1
    echo plain_node_resistance $&set
  end
  let set = set + 1
end

alter vtrained dc = 0
alter vsofs_code dc = 0
destroy all
setplot const

* The node with the slicers at rest on it, all codes 0, against the whole
* FFE's operating point
setcirc 1
let set = 0
while set lt 1.5
  alterparam ns_ofse = 0
  alterparam ns_ofso = 0
  alterparam ns_thr = 0
  alterparam ns_cal = 0
  reset
  let vp = node_p[31 + 63 * set]
  let vn = node_n[31 + 63 * set]
  let zs = r_side[set]
  let zm = h_side[set]
  alter vnode_p dc = $&vp
  alter vnode_n dc = $&vn
  alter rnode_p = $&zs
  alter rnode_n = $&zs
  alter hnode_p gain = $&zm
  alter hnode_n gain = $&zm
  op
  let vd = (v(sum_p) - v(sum_n)) * 1e3
  echo loaded_sofs0_mv $&set $&vd
  let set = set + 1
end
destroy all
setplot const

* A run without mismatch measures the trim step: flips at trims -8 and +8.
if lsb_mode gt 0.5
  let const.search = 7
  let const.finished = 1
  let const.cal_on = 0
  let const.trained_on = 1
  let const.ofse = -8
  let const.ofso = 8
end

while finished lt 0.5
  * --------------------------------------------------------------------------
  * Summing node at the present sofs and weights, solved once a code
  * --------------------------------------------------------------------------
  * A point that fails is solved again with KLU, and one that fails again
  * stops the replay, because its node would stand at 0 V.
  let index = sofs + 31 + 63 * trained_on
  if known[index] lt 0.5
    setcirc 2
    let trainedv = trained_on * supply
    alter vtrained dc = $&trainedv
    alter vsofs_code dc = $&sofs
    setplot const
    op
    let const.sum_ok = 0
    let const.sum_ok = length(v(sum_p)) gt 0
    if const.sum_ok lt 0.5
      echo retried_op at summing point $&sofs
      option klu
      op
      option sparse
      let const.sum_ok = length(v(sum_p)) gt 0
    end
    if const.sum_ok lt 0.5
      echo summing point failed
      quit 1
    end
    let const.node_p[index] = v(sum_p)
    let const.node_n[index] = v(sum_n)
    let const.known[index] = 1
    let const.sum_points = sum_points + 1
    destroy all
    setplot const
  end

  * --------------------------------------------------------------------------
  * One decision from the settled point at the present codes
  * --------------------------------------------------------------------------
  * The data slicers' second decisions are read, because their first one
  * after an operating point is taken with the tail node far above its
  * clocked level and without the other slicer's reset kick (design
  * failures 8.10). A monitor decision is its one gated pulse, which
  * follows 560 ps of reset as in the lane.
  * The reset reads the node sets again at the present codes, so the
  * operating point converges by Newton's method in a few iterations
  * where gmin stepping from scratch took about 400.
  setcirc 1
  alterparam ns_ofse = $&ofse
  alterparam ns_ofso = $&ofso
  alterparam ns_thr = $&thr
  alterparam ns_cal = $&cal_on
  reset
  let set = trained_on
  let vp = node_p[index]
  let vn = node_n[index]
  let zs = r_side[set]
  let zm = h_side[set]
  let zc = node_c[set]
  let calv = cal_on * supply
  let monv = monitor_on
  alter vnode_p dc = $&vp
  alter vnode_n dc = $&vn
  alter rnode_p = $&zs
  alter rnode_n = $&zs
  alter hnode_p gain = $&zm
  alter hnode_n gain = $&zm
  alter cnode_p = $&zc
  alter cnode_n = $&zc
  alter vofse_code dc = $&ofse
  alter vofso_code dc = $&ofso
  alter vthr_code dc = $&thr
  alter vcal dc = $&calv
  alter vmonitor_on dc = $&monv
  * A run that stops short of its end is run again with KLU, then at a 3 ps
  * and a 1 ps step limit as in the stepped bench (design failures 8.4),
  * and last with the node on a plain resistance a side, the differential
  * half, which keeps the DC common mode (section 8.20).
  let const.stop_time = 390e-12
  if monitor_on gt 0.5
    let const.stop_time = 370e-12
  else
    if (search eq 2) or (search eq 5)
      let const.stop_time = 310e-12
    end
  end
  let const.ok = 0
  let const.attempt = 0
  while (ok lt 0.5) and (attempt lt 4.5)
    let const.step_limit = retry_steps[attempt]
    if attempt gt 0.5
      echo retried_op at decision $&decisions step $&const.step_limit
      option klu
    end
    if attempt gt 3.5
      let zs = z_self[set] - z_mutual[set]
      alter rnode_p = $&zs
      alter rnode_n = $&zs
      alter hnode_p gain = 0
      alter hnode_n gain = 0
      let const.plain_retries = const.plain_retries + 1
      echo plain_retry at decision $&decisions
    end
    tran 1p $&const.stop_time 0 $&const.step_limit
    let const.ok = 0
    let const.ok = length(time) gt 1
    if const.ok gt 0.5
      let const.ok = time[length(time) - 1] gt const.stop_time - 2e-12
    end
    let const.attempt = attempt + 1
  end
  option sparse
  if ok lt 0.5
    echo decision failed
    quit 1
  end
  meas tran q_even find v(d_even) at=300p
  let const.qe = q_even gt half
  let const.qo = 0
  let const.qm = 0
  let pulse = 0
  if monitor_on gt 0.5
    meas tran q_mon find v(mon_q) at=365p
    meas tran pulse max v(clk_mon)
    let const.qm = q_mon gt half
  else
    if (search eq 1) or (search eq 6)
      meas tran q_odd find v(d_odd) at=380p
      let const.qo = q_odd gt half
    end
  end
  let node = (vp - vn) * 1e3
  let const.decisions = decisions + 1
  echo decision $&decisions search $&search ofse $&ofse ofso $&ofso sofs $&sofs thr $&thr trained $&trained_on node_mv $&node even $&qe odd $&qo mon $&qm
  if (monitor_on gt 0.5) and (pulse lt half)
    echo no gated monitor pulse in the run
    quit 1
  end
  destroy all
  setplot const

  * --------------------------------------------------------------------------
  * Searches 1 and 2: both trims with cal, then sofs against slicer 0
  * --------------------------------------------------------------------------
  * A 0 moves a search up, as a majority of zeros does in the logic.
  if search lt 2.5
    if qe lt 0.5
      let const.sar_a = sar_a + 2 ^ bit
    end
    if (search lt 1.5) and (qo lt 0.5)
      let const.sar_b = sar_b + 2 ^ bit
    end
    if bit gt 0.5
      let const.bit = bit - 1
      if search lt 1.5
        let const.ofse = sar_a + 2 ^ bit - 32
        let const.ofso = sar_b + 2 ^ bit - 32
      else
        let const.sofs = sar_a + 2 ^ bit - 32
      end
    else
      let rounded_a = sar_a - 32 + (sar_a lt 32)
      let rounded_b = sar_b - 32 + (sar_b lt 32)
      let const.bit = 5
      let const.sar_a = 0
      let const.sar_b = 0
      if search lt 1.5
        let const.trim0 = rounded_a
        let const.trim1 = rounded_b
        echo final cal ofs0 $&trim0 ofs1 $&trim1
        let const.cal_on = 0
        let const.ofse = trim0
        let const.ofso = trim1
        let const.sofs = 0
        let const.search = 2
      else
        let const.sofs_cal = rounded_a
        let const.sofs = sofs_cal
        echo final sofs $&sofs_cal
        let const.monitor_on = 1
        let const.thr = -31
        let const.search = 3
      end
    end
  else

  * --------------------------------------------------------------------------
  * Searches 3 and 4: monitor swing at both threshold ends, then its zero
  * --------------------------------------------------------------------------
  * The capture edge moves only the hand-over of mon_q to the word clock, so
  * the swing is taken once, on mon_q. A 1 moves the threshold up. A monitor
  * that does not swing stops the logic on its time-out; here the swing is
  * reported and the searches go on, because the data-slicer trims do not
  * depend on it.
  if search lt 3.5
    if thr lt 0
      let const.swing_low = qm
      let const.thr = 31
    else
      let swing = swing_low - qm
      echo monitor_swing $&swing
      let const.thr = 0
      let const.search = 4
    end
  else
  if search lt 4.5
    if qm gt 0.5
      let const.sar_a = sar_a + 2 ^ bit
    end
    if bit gt 0.5
      let const.bit = bit - 1
      let const.thr = sar_a + 2 ^ bit - 32
    else
      let const.thr_zero = sar_a - 32 + (sar_a lt 32)
      let const.thr = thr_zero
      echo final thr $&thr_zero
      let const.bit = 5
      let const.sar_a = 0
      let const.monitor_on = 0
      let const.trained_on = 1
      let const.walking_a = 0
      let const.search = 5
    end
  else

  * --------------------------------------------------------------------------
  * Searches 5 and 6: re-centring at the trained codes
  * --------------------------------------------------------------------------
  * Each code walks one step at a time from its start towards the switching
  * point of its slicer, and keeps the code that a binary search on the same
  * decisions would round to (the last code with a 0, one up when negative).
  * Without data this stands in for the logic's walks to errors on both
  * sides, whose midpoint is that switching point when the eye is symmetric.
  if search lt 5.5
    * The sofs walk takes its decisions only where they can end it. Index i
    * is the walk's i-th code from its start, and lean is the node in the
    * direction that flips the start decision. The walk ends at the first
    * code whose lean falls past the slicer's threshold, which is the first
    * index where the lowest lean so far does. A probe at index i decides
    * the code of the lowest lean up to i, and none is needed where that
    * code is the one already decided. The first probe is where the lowest
    * lean first falls below 0 mV, near the calibrated threshold, the next
    * is one index back, and the rest double the step or halve the
    * bracket. This holds where a slicer's decision at fixed trims follows
    * the node.
    if walking_a lt 0.5
      let const.walking_a = 1
      let const.first_a = qe
      let const.walk_start = sofs
      let const.walk_dir = 1 - 2 * qe
      let const.walk_last = 31 - walk_dir * sofs
      let const.walk_low = 0
      let const.walk_high = walk_last + 1
      let const.walk_step = 1
      let const.walk_known = 0
      let const.walk_guess = 0
      let const.walk_tight = 0
      let const.walk_lean[0] = (2 * qe - 1) * (node_p[index] - node_n[index])
      let const.walk_least[0] = 0
    else
      if qe eq first_a
        let const.walk_low = walk_probe
      else
        let const.walk_high = walk_code
      end
    end
    let const.walk_next = 0
    while const.walk_next lt 0.5
      setplot const
      let probe = -1
      let const.walk_target = -1
      if walk_high lt walk_last + 0.5
        if walk_high - walk_low lt 1.5
          let const.walk_next = 2
        else
          if walk_tight lt 0.5
            let probe = walk_high - 1
            let const.walk_tight = 1
          else
            let probe = floor((walk_low + walk_high) / 2)
          end
        end
      else
        if walk_low gt walk_last - 0.5
          let const.walk_next = 2
        else
          if walk_guess lt 0.5
            let const.walk_target = walk_last
            let const.walk_guess = 1
          else
            let probe = walk_low + walk_step
            if probe gt walk_last
              let probe = walk_last
            end
            let const.walk_step = 2 * walk_step
          end
        end
      end
      if (probe gt -0.5) or (walk_target gt -0.5)
        * summing node at every code up to the probe, or up to the first
        * lowest lean below 0 mV
        if walk_target gt -0.5
          let probe = walk_last
        end
        while const.walk_known lt probe - 0.5
          setplot const
          let step_index = walk_known + 1
          let step_code = walk_start + walk_dir * step_index
          let step_slot = step_code + 31 + 63 * trained_on
          if known[step_slot] lt 0.5
            setcirc 2
            let trainedv = trained_on * supply
            alter vtrained dc = $&trainedv
            alter vsofs_code dc = $&step_code
            setplot const
            op
            let const.sum_ok = 0
            let const.sum_ok = length(v(sum_p)) gt 0
            if const.sum_ok lt 0.5
              echo retried_op at summing point $&step_code
              option klu
              op
              option sparse
              let const.sum_ok = length(v(sum_p)) gt 0
            end
            if const.sum_ok lt 0.5
              echo summing point failed
              quit 1
            end
            let const.node_p[step_slot] = v(sum_p)
            let const.node_n[step_slot] = v(sum_n)
            let const.known[step_slot] = 1
            let const.sum_points = const.sum_points + 1
            destroy all
            setplot const
          end
          let const.walk_lean[step_index] = (2 * first_a - 1) * (node_p[step_slot] - node_n[step_slot])
          let least = walk_least[step_index - 1]
          if walk_lean[step_index] lt walk_lean[least]
            let least = step_index
          end
          let const.walk_least[step_index] = least
          let const.walk_known = step_index
          if (walk_target gt -0.5) and (walk_lean[least] lt 0)
            let probe = step_index
          end
        end
        if probe lt walk_low + 0.5
          let probe = walk_low + 1
        end
        if walk_least[probe] eq walk_least[walk_low]
          let const.walk_low = probe
        else
          let const.walk_probe = probe
          let const.walk_code = walk_least[probe]
          let const.sofs = walk_start + walk_dir * walk_code
          let const.walk_next = 1
        end
      end
    end
    if walk_next gt 1.5
      if walk_high lt walk_last + 0.5
        let flipped = walk_start + walk_dir * walk_high
        let lower = flipped - (first_a lt 0.5)
        let const.sofs_trained = lower + (lower lt 0)
      else
        let const.sofs_trained = walk_start + walk_dir * walk_last
      end
      let const.walking_a = 2
      let const.sofs = sofs_trained
      echo final recentre sofs $&sofs_trained
      let const.walking_a = 0
      let const.walking_b = 0
      let const.search = 6
    end
  else
    if walking_a lt 0.5
      let const.walking_a = 1
      let const.first_a = qe
    end
    if walking_b lt 0.5
      let const.walking_b = 1
      let const.first_b = qo
    end
    if walking_a lt 1.5
      if qe eq first_a
        if ((first_a lt 0.5) and (ofse gt 30.5)) or ((first_a gt 0.5) and (ofse lt -30.5))
          let const.ofs0_final = ofse
          let const.walking_a = 2
        else
          let const.ofse = ofse + 1 - 2 * first_a
        end
      else
        let lower = ofse - (first_a lt 0.5)
        let const.ofs0_final = lower + (lower lt 0)
        let const.walking_a = 2
      end
    end
    if walking_b lt 1.5
      if qo eq first_b
        if ((first_b lt 0.5) and (ofso gt 30.5)) or ((first_b gt 0.5) and (ofso lt -30.5))
          let const.ofs1_final = ofso
          let const.walking_b = 2
        else
          let const.ofso = ofso + 1 - 2 * first_b
        end
      else
        let lower = ofso - (first_b lt 0.5)
        let const.ofs1_final = lower + (lower lt 0)
        let const.walking_b = 2
      end
    end
    if (walking_a gt 1.5) and (walking_b gt 1.5)
      let const.ofse = ofs0_final
      let const.ofso = ofs1_final
      echo final recentre ofs0 $&ofs0_final ofs1 $&ofs1_final
      let const.search = 7
      let const.finished = 1
    end
  end
  end
  end
  end
end

* ----------------------------------------------------------------------------
* Residuals by bisection on the final codes, one continued run
* ----------------------------------------------------------------------------
* Only the input current moves now, which leaves every slow node where it
* was, so one run carries both bisections. The run stops 70 ps after a
* slicer's decision, reads it, and sets the next current, which then holds
* for two of that slicer's cycles, and only the second decision is read.
* Near the flip the output latch is still moving when the run stops, so a
* read one cycle after a step gave the decision taken before it (design
* failures 8.21). The level is read at the third decisions, after the
* start-up of design failures 8.10.
let index = sofs + 31 + 63 * trained_on
if known[index] lt 0.5
  setcirc 2
  let trainedv = trained_on * supply
  alter vtrained dc = $&trainedv
  alter vsofs_code dc = $&sofs
  setplot const
  op
  let const.sum_ok = 0
  let const.sum_ok = length(v(sum_p)) gt 0
  if const.sum_ok lt 0.5
    echo retried_op at summing point $&sofs
    option klu
    op
    option sparse
    let const.sum_ok = length(v(sum_p)) gt 0
  end
  if const.sum_ok lt 0.5
    echo summing point failed
    quit 1
  end
  let const.node_p[index] = v(sum_p)
  let const.node_n[index] = v(sum_n)
  let const.known[index] = 1
  let const.sum_points = sum_points + 1
  destroy all
  setplot const
end
setcirc 1
alterparam ns_ofse = $&ofse
alterparam ns_ofso = $&ofso
alterparam ns_thr = $&thr
alterparam ns_cal = 0
reset
let set = trained_on
let vp = node_p[index]
let vn = node_n[index]
let zs = r_side[set]
let zm = h_side[set]
let zc = node_c[set]
alter vnode_p dc = $&vp
alter vnode_n dc = $&vn
alter rnode_p = $&zs
alter rnode_n = $&zs
alter hnode_p gain = $&zm
alter hnode_n gain = $&zm
alter cnode_p = $&zc
alter cnode_n = $&zc
alter vofse_code dc = $&ofse
alter vofso_code dc = $&ofso
alter vthr_code dc = $&thr
alter vcal dc = 0
alter vmonitor_on dc = 0
alter iinject dc = 0
* A residual run that stops short, at its start or later, is run again
* from the start with the retries of a decision run.
let slicer = 0
let step_ua = 0
let inject = 0
let level = 0
let start_q = 0
let low_ua = 0
let high_ua = 0
let low_node = 0
let high_node = 0
let bracketed = 0
let residual_even = 0
let residual_odd = 0
let level_even = 0
let level_odd = 0
let current_even = 0
let current_odd = 0
let done = 0
let wanted = 0
let last_stop = 0
let attempt = 0
let started_run = 0
while (const.done lt 0.5) and (const.attempt lt 4.5)
  setplot const
  delete all
  let stops = 0
  while stops lt 128
    let even_stop = (90 + 160 * (stops + 2)) * 1e-12
    let odd_stop = (170 + 160 * (stops + 2)) * 1e-12
    stop when time = $&even_stop
    stop when time = $&odd_stop
    let stops = stops + 1
  end
  let const.slicer = 0
  let const.step_ua = 0
  let const.inject = 0
  let const.wanted = (90 + 160 * 2) * 1e-12
  let const.last_stop = 0
  alter iinject dc = 0
  let const.step_limit = retry_steps[attempt]
  if attempt gt 0.5
    echo retried_op at the residual run step $&const.step_limit
    option klu
  end
  if attempt gt 3.5
    let zs = z_self[set] - z_mutual[set]
    alter rnode_p = $&zs
    alter rnode_n = $&zs
    alter hnode_p gain = 0
    alter hnode_n gain = 0
    let const.plain_retries = const.plain_retries + 1
    echo plain_retry at the residual run
  end
  tran 1p 21000p 0 $&const.step_limit
  let const.started_run = 0
  let const.started_run = length(time) gt 1
  if const.started_run gt 0.5
    let const.started_run = time[length(time) - 1] gt const.wanted - 2e-12
  end
  let const.attempt = const.attempt + 1
  if const.started_run lt 0.5
    let const.done = 2
  end
  set residual_plot = "$curplot"
  while const.done lt 0.5
    setplot $residual_plot
    let now = time[length(time) - 1]
    * a run that stops short of its next stop or ends has failed
    if (now gt 20.9e-9) or (now lt const.last_stop + 1e-12)
      echo residual search stopped at $&now s
      let const.done = 2
    end
    let const.last_stop = now
    if (abs(now - const.wanted) lt 1e-12) and (const.done lt 0.5)
      * the decision 70 ps before this stop, and the node at its clock edge
      let edge = now - 70e-12
      let look = now - 1e-12
      let vdiff = v(sum_p) - v(sum_n)
      if const.slicer lt 0.5
        meas tran q find v(d_even) at=$&look
      else
        meas tran q find v(d_odd) at=$&look
      end
      meas tran node find vdiff at=$&edge
      let const.qd = q gt const.half
      let const.nd = node * 1e3
      let const.decisions = const.decisions + 1
      setplot const
      echo decision $&decisions search 7 slicer $&slicer inject_ua $&inject node_mv $&nd q $&qd
      let wanted = wanted + 320e-12
      if step_ua lt 0.5
        let level = nd
        let start_q = qd
        let low_ua = 0
        let low_node = nd
        let bracketed = 0
        let step_ua = 2
        let inject = 2 - 4 * qd
      else
        if qd eq start_q
          let low_ua = inject
          let low_node = nd
        else
          let high_ua = inject
          let high_node = nd
          let bracketed = 1
        end
        if bracketed lt 0.5
          let step_ua = step_ua * 2
          let inject = step_ua * (1 - 2 * start_q)
          if step_ua gt reach_ua
            let bracketed = 2
          end
        else
          let inject = (low_ua + high_ua) / 2
        end
        if (bracketed gt 1.5) or ((bracketed gt 0.5) and (abs(high_node - low_node) lt resolution_mv))
          let flip = (low_node + high_node) / 2 - level
          if bracketed gt 1.5
            let flip = 1e6
          end
          if slicer lt 0.5
            * the odd slicer's level waits a cycle for the current to return
            let residual_even = flip
            let level_even = level
            let current_even = (low_ua + high_ua) / 2
            let slicer = 1
            let wanted = wanted + 80e-12
          else
            let residual_odd = flip
            let level_odd = level
            let current_odd = (low_ua + high_ua) / 2
            let done = 1
          end
          let inject = 0
          let step_ua = 0
        end
      end
      let amps = inject * 1e-6
      alter iinject dc = $&amps
    end
    if const.done lt 0.5
      resume
    end
  end
  setplot const
  if done gt 1.5
    let const.done = 0
  end
end
option sparse
if (done lt 0.5) or (started_run lt 0.5)
  echo residual run failed
  quit 1
end

* ----------------------------------------------------------------------------
* Results of the seed
* ----------------------------------------------------------------------------
echo codes $&trim0 $&trim1 $&sofs_cal $&thr_zero $&sofs_trained $&ofs0_final $&ofs1_final
echo residuals $&residual_even $&residual_odd
echo levels $&level_even $&level_odd
echo currents $&current_even $&current_odd
echo decisions_total $&decisions
echo summing_points $&sum_points
echo plain_sides $&plain_sides
echo plain_retries $&plain_retries
echo replay complete
.endc
.end
