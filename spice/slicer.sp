* ============================================================================
* slicer.sp  StrongARM data slicer with offset trim and SR latch
* ============================================================================

.subckt slicer in_p in_n clk cal ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 q qb vdd vss

* ----------------------------------------------------------------------------
* Input switches
* ----------------------------------------------------------------------------
* With cal high both comparator gates are taken from level_cm, the average of
* in_p and in_n, through equal switches, so the slicer sees zero input with
* the same kick on each side while the summing node stays unshorted.
Npass_p   gate_p   cal      in_p     vdd      pmos_slvt l=20n nfin=4          $ 4 fins: short clock kick on the gate
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Npass_n   gate_n   cal      in_n     vdd      pmos_slvt l=20n nfin=4          $ 4 fins: matches Npass_p
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nzero_p   gate_p   cal_b    level_cm vdd      pmos_slvt l=20n nfin=4          $ 4 fins: matches Npass_p
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nzero_n   gate_n   cal_b    level_cm vdd      pmos_slvt l=20n nfin=4          $ 4 fins: matches Npass_p
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ncal_n    cal_b    cal      vss      vss      nmos_lvt  l=20n nfin=1          $ 1 fin: static control
+ asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ncal_p    cal_b    cal      vdd      vdd      pmos_lvt  l=20n nfin=1          $ 1 fin: static control
+ asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

* ----------------------------------------------------------------------------
* StrongARM
* ----------------------------------------------------------------------------
Ntail     tail     clk      vss      vss      nmos_lvt  l=20n nfin=16         $ 16 fins: tail below 0.1 V within 10 ps
+ asej=1.1664e-14 adej=1.1664e-14 psej=9.18e-07 pdej=9.18e-07
Nin_p     mid_p    gate_p   tail     vss      nmos_lvt  l=20n nfin=18         $ 18 fins: 2 mV resolved in 32 ps at ss_cold
+ asej=1.3122e-14 adej=1.3122e-14 psej=1.026e-06 pdej=1.026e-06
Nin_n     mid_n    gate_n   tail     vss      nmos_lvt  l=20n nfin=18         $ 18 fins: matches Nin_p
+ asej=1.3122e-14 adej=1.3122e-14 psej=1.026e-06 pdej=1.026e-06
Nlatch_np out_p    out_n    mid_p    vss      nmos_lvt  l=20n nfin=8          $ 8 fins: 4 ps regeneration time constant
+ asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nlatch_nn out_n    out_p    mid_n    vss      nmos_lvt  l=20n nfin=8          $ 8 fins: matches Nlatch_np
+ asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Nlatch_pp out_p    out_n    vdd      vdd      pmos_lvt  l=20n nfin=6          $ 6 fins: pulls the losing side back up
+ asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Nlatch_pn out_n    out_p    vdd      vdd      pmos_lvt  l=20n nfin=6          $ 6 fins: matches Nlatch_pp
+ asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Nreset_op out_p    clk      vdd      vdd      pmos_lvt  l=20n nfin=3          $ 3 fins: resets out_p within 30 ps
+ asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Nreset_on out_n    clk      vdd      vdd      pmos_lvt  l=20n nfin=3          $ 3 fins: matches Nreset_op
+ asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Nreset_mp mid_p    clk      vdd      vdd      pmos_slvt l=20n nfin=4          $ 4 fins: mid_p back within 2 mV of vdd in 40 ps
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nreset_mn mid_n    clk      vdd      vdd      pmos_slvt l=20n nfin=4          $ 4 fins: matches Nreset_mp
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07

* ----------------------------------------------------------------------------
* Offset trim
* ----------------------------------------------------------------------------
* Binary legs beside the input pair always conduct with their gates at
* level_cm, the input common mode. An active leg pulls the gate on one side
* down to level_a (bits 4 to 2) or level_b (bits 1 and 0), starving mid_n
* (ofs5 low) or mid_p (ofs5 high). Both levels hang below level_cm on a
* resistor string, so a step does not move with vdd, and a leg's own
* threshold error is trimmed out with the rest instead of upsetting the steps.
Rcm_p     in_p     level_cm {100k*rscale}                 $ 100 kohm: 0.2 Mohm across the input
Rcm_n     in_n     level_cm {100k*rscale}                 $ 100 kohm: matches Rcm_p
Rlevel_b  level_cm level_b  {1.31meg*rscale}              $ level_b: 72 mV, a fin on it is a step
Rlevel_a  level_b  level_a  {1.05meg*rscale}              $ level_a: 130 mV below level_cm
Rlevel_v  level_a  vss      {7.64meg*rscale}              $ 10 Mohm in all, 55 nA
Clevel_c  level_cm vss      {0.5p*cscale}                 $ 0.5 pF: follows the input common mode within 25 ns
Clevel_a  level_a  level_cm {2p*cscale}                   $ 2 pF to level_cm: the step follows a common-mode move at once
Clevel_b  level_b  level_cm {2p*cscale}                   $ 2 pF to level_cm: the step follows a common-mode move at once

Nsign_n   sign_b   ofs5     vss      vss      nmos_lvt  l=20n nfin=1          $ 1 fin: static control
+ asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nsign_p   sign_b   ofs5     vdd      vdd      pmos_lvt  l=20n nfin=1          $ 1 fin: static control
+ asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nstep_pah step_pa  ofs5     level_cm vdd      pmos_slvt l=20n nfin=4          $ 4 fins SLVT: leg gate within 1 % in 1 ns at ss_cold
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nstep_pal step_pa  sign_b   level_a  vdd      pmos_slvt l=20n nfin=4          $ 4 fins SLVT: leg gate within 1 % in 1 ns at ss_cold
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nstep_nah step_na  sign_b   level_cm vdd      pmos_slvt l=20n nfin=4          $ 4 fins SLVT: leg gate within 1 % in 1 ns at ss_cold
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nstep_nal step_na  ofs5     level_a  vdd      pmos_slvt l=20n nfin=4          $ 4 fins SLVT: leg gate within 1 % in 1 ns at ss_cold
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nstep_pbh step_pb  ofs5     level_cm vdd      pmos_slvt l=20n nfin=4          $ 4 fins SLVT: leg gate within 1 % in 1 ns at ss_cold
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nstep_pbl step_pb  sign_b   level_b  vdd      pmos_slvt l=20n nfin=4          $ 4 fins SLVT: leg gate within 1 % in 1 ns at ss_cold
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nstep_nbh step_nb  sign_b   level_cm vdd      pmos_slvt l=20n nfin=4          $ 4 fins SLVT: leg gate within 1 % in 1 ns at ss_cold
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nstep_nbl step_nb  ofs5     level_b  vdd      pmos_slvt l=20n nfin=4          $ 4 fins SLVT: leg gate within 1 % in 1 ns at ss_cold
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07

Nnot4_n   not4     ofs4     vss      vss      nmos_lvt  l=20n nfin=1          $ 1 fin: static control
+ asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nnot4_p   not4     ofs4     vdd      vdd      pmos_lvt  l=20n nfin=1          $ 1 fin: static control
+ asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Non_p4    gate_p4  not4     step_pa  vdd      pmos_slvt l=20n nfin=4          $ 4 fins SLVT: leg gate within 1 % in 1 ns at ss_cold
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nidle_p4  gate_p4  ofs4     level_cm vdd      pmos_slvt l=20n nfin=4          $ 4 fins SLVT: leg gate within 1 % in 1 ns at ss_cold
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Non_n4    gate_n4  not4     step_na  vdd      pmos_slvt l=20n nfin=4          $ 4 fins SLVT: leg gate within 1 % in 1 ns at ss_cold
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nidle_n4  gate_n4  ofs4     level_cm vdd      pmos_slvt l=20n nfin=4          $ 4 fins SLVT: leg gate within 1 % in 1 ns at ss_cold
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nleg_p4   mid_p    gate_p4  tail     vss      nmos_lvt  l=20n nfin=12         $ 12 fins on level a: 16 steps
+ asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07
Chold_p4  gate_p4  vss      {24f*cscale}                  $ 24 fF: 2 fF a fin holds the gate against tail kick
Nleg_n4   mid_n    gate_n4  tail     vss      nmos_lvt  l=20n nfin=12         $ 12 fins on level a: 16 steps
+ asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07
Chold_n4  gate_n4  vss      {24f*cscale}                  $ 24 fF: 2 fF a fin holds the gate against tail kick

Nnot3_n   not3     ofs3     vss      vss      nmos_lvt  l=20n nfin=1          $ 1 fin: static control
+ asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nnot3_p   not3     ofs3     vdd      vdd      pmos_lvt  l=20n nfin=1          $ 1 fin: static control
+ asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Non_p3    gate_p3  not3     step_pa  vdd      pmos_slvt l=20n nfin=4          $ 4 fins SLVT: leg gate within 1 % in 1 ns at ss_cold
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nidle_p3  gate_p3  ofs3     level_cm vdd      pmos_slvt l=20n nfin=4          $ 4 fins SLVT: leg gate within 1 % in 1 ns at ss_cold
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Non_n3    gate_n3  not3     step_na  vdd      pmos_slvt l=20n nfin=4          $ 4 fins SLVT: leg gate within 1 % in 1 ns at ss_cold
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nidle_n3  gate_n3  ofs3     level_cm vdd      pmos_slvt l=20n nfin=4          $ 4 fins SLVT: leg gate within 1 % in 1 ns at ss_cold
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nleg_p3   mid_p    gate_p3  tail     vss      nmos_lvt  l=20n nfin=6          $ 6 fins on level a: 8 steps
+ asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Chold_p3  gate_p3  vss      {12f*cscale}                  $ 12 fF: 2 fF a fin holds the gate against tail kick
Nleg_n3   mid_n    gate_n3  tail     vss      nmos_lvt  l=20n nfin=6          $ 6 fins on level a: 8 steps
+ asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07
Chold_n3  gate_n3  vss      {12f*cscale}                  $ 12 fF: 2 fF a fin holds the gate against tail kick

Nnot2_n   not2     ofs2     vss      vss      nmos_lvt  l=20n nfin=1          $ 1 fin: static control
+ asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nnot2_p   not2     ofs2     vdd      vdd      pmos_lvt  l=20n nfin=1          $ 1 fin: static control
+ asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Non_p2    gate_p2  not2     step_pa  vdd      pmos_slvt l=20n nfin=4          $ 4 fins SLVT: leg gate within 1 % in 1 ns at ss_cold
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nidle_p2  gate_p2  ofs2     level_cm vdd      pmos_slvt l=20n nfin=4          $ 4 fins SLVT: leg gate within 1 % in 1 ns at ss_cold
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Non_n2    gate_n2  not2     step_na  vdd      pmos_slvt l=20n nfin=4          $ 4 fins SLVT: leg gate within 1 % in 1 ns at ss_cold
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nidle_n2  gate_n2  ofs2     level_cm vdd      pmos_slvt l=20n nfin=4          $ 4 fins SLVT: leg gate within 1 % in 1 ns at ss_cold
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nleg_p2   mid_p    gate_p2  tail     vss      nmos_lvt  l=20n nfin=3          $ 3 fins on level a: 4 steps
+ asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Chold_p2  gate_p2  vss      {6f*cscale}                   $ 6 fF: 2 fF a fin holds the gate against tail kick
Nleg_n2   mid_n    gate_n2  tail     vss      nmos_lvt  l=20n nfin=3          $ 3 fins on level a: 4 steps
+ asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Chold_n2  gate_n2  vss      {6f*cscale}                   $ 6 fF: 2 fF a fin holds the gate against tail kick

Nnot1_n   not1     ofs1     vss      vss      nmos_lvt  l=20n nfin=1          $ 1 fin: static control
+ asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nnot1_p   not1     ofs1     vdd      vdd      pmos_lvt  l=20n nfin=1          $ 1 fin: static control
+ asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Non_p1    gate_p1  not1     step_pb  vdd      pmos_slvt l=20n nfin=4          $ 4 fins SLVT: leg gate within 1 % in 1 ns at ss_cold
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nidle_p1  gate_p1  ofs1     level_cm vdd      pmos_slvt l=20n nfin=4          $ 4 fins SLVT: leg gate within 1 % in 1 ns at ss_cold
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Non_n1    gate_n1  not1     step_nb  vdd      pmos_slvt l=20n nfin=4          $ 4 fins SLVT: leg gate within 1 % in 1 ns at ss_cold
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nidle_n1  gate_n1  ofs1     level_cm vdd      pmos_slvt l=20n nfin=4          $ 4 fins SLVT: leg gate within 1 % in 1 ns at ss_cold
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nleg_p1   mid_p    gate_p1  tail     vss      nmos_lvt  l=20n nfin=2          $ 2 fins on level b: 2 steps
+ asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Chold_p1  gate_p1  vss      {4f*cscale}                   $ 4 fF: 2 fF a fin holds the gate against tail kick
Nleg_n1   mid_n    gate_n1  tail     vss      nmos_lvt  l=20n nfin=2          $ 2 fins on level b: 2 steps
+ asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Chold_n1  gate_n1  vss      {4f*cscale}                   $ 4 fF: 2 fF a fin holds the gate against tail kick

Nnot0_n   not0     ofs0     vss      vss      nmos_lvt  l=20n nfin=1          $ 1 fin: static control
+ asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nnot0_p   not0     ofs0     vdd      vdd      pmos_lvt  l=20n nfin=1          $ 1 fin: static control
+ asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Non_p0    gate_p0  not0     step_pb  vdd      pmos_slvt l=20n nfin=4          $ 4 fins SLVT: leg gate within 1 % in 1 ns at ss_cold
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nidle_p0  gate_p0  ofs0     level_cm vdd      pmos_slvt l=20n nfin=4          $ 4 fins SLVT: leg gate within 1 % in 1 ns at ss_cold
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Non_n0    gate_n0  not0     step_nb  vdd      pmos_slvt l=20n nfin=4          $ 4 fins SLVT: leg gate within 1 % in 1 ns at ss_cold
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nidle_n0  gate_n0  ofs0     level_cm vdd      pmos_slvt l=20n nfin=4          $ 4 fins SLVT: leg gate within 1 % in 1 ns at ss_cold
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nleg_p0   mid_p    gate_p0  tail     vss      nmos_lvt  l=20n nfin=1          $ 1 fin on level b: 1 step
+ asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Chold_p0  gate_p0  vss      {2f*cscale}                   $ 2 fF: 2 fF a fin holds the gate against tail kick
Nleg_n0   mid_n    gate_n0  tail     vss      nmos_lvt  l=20n nfin=1          $ 1 fin on level b: 1 step
+ asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Chold_n0  gate_n0  vss      {2f*cscale}                   $ 2 fF: 2 fF a fin holds the gate against tail kick

* ----------------------------------------------------------------------------
* SR latch
* ----------------------------------------------------------------------------
* Inverters isolate out_p and out_n from the latch, whose gate loads would
* otherwise follow the stored bit and add hysteresis.
Nset_n    set      out_p    vss      vss      nmos_lvt  l=20n nfin=2          $ 2 fins as Nset_p: trips at 0.32 to 0.35 V, below the losing side's dip of 0.37 V or more
+ asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nset_p    set      out_p    vdd      vdd      pmos_lvt  l=20n nfin=2          $ 2 fins: drives two latch gates
+ asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nrst_n    reset    out_n    vss      vss      nmos_lvt  l=20n nfin=2          $ 2 fins: matches Nset_n
+ asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nrst_p    reset    out_n    vdd      vdd      pmos_lvt  l=20n nfin=2          $ 2 fins: matches Nset_p
+ asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07

Nqb_ns    qb       set      vss      vss      nmos_lvt  l=20n nfin=3          $ 3 fins: pulls qb down first
+ asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Nqb_nq    qb       q        vss      vss      nmos_lvt  l=20n nfin=2          $ 2 fins: holding device
+ asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nqb_pq    qb_x     q        vdd      vdd      pmos_lvt  l=20n nfin=4          $ 4 fins: two in series
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nqb_ps    qb       set      qb_x     vdd      pmos_lvt  l=20n nfin=4          $ 4 fins: two in series
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nq_nr     q        reset    vss      vss      nmos_lvt  l=20n nfin=3          $ 3 fins: matches Nqb_ns
+ asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Nq_nq     q        qb       vss      vss      nmos_lvt  l=20n nfin=2          $ 2 fins: matches Nqb_nq
+ asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07
Nq_pq     q_x      qb       vdd      vdd      pmos_lvt  l=20n nfin=4          $ 4 fins: matches Nqb_pq
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Nq_pr     q        reset    q_x      vdd      pmos_lvt  l=20n nfin=4          $ 4 fins: matches Nqb_ps
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_gate_p   gate_p    vss      {0.15f*cscale*wscale}
Cw_gate_n   gate_n    vss      {0.15f*cscale*wscale}
Cw_cal_b    cal_b     vss      {0.15f*cscale*wscale}
Cw_tail     tail      vss      {0.15f*cscale*wscale}
Cw_mid_p    mid_p     vss      {0.15f*cscale*wscale}
Cw_mid_n    mid_n     vss      {0.15f*cscale*wscale}
Cw_out_p    out_p     vss      {0.15f*cscale*wscale}
Cw_out_n    out_n     vss      {0.15f*cscale*wscale}
Cw_level_cm level_cm  vss      {0.15f*cscale*wscale}
Cw_level_a  level_a   vss      {0.15f*cscale*wscale}
Cw_level_b  level_b   vss      {0.15f*cscale*wscale}
Cw_sign_b   sign_b    vss      {0.15f*cscale*wscale}
Cw_step_pa  step_pa   vss      {0.15f*cscale*wscale}
Cw_step_na  step_na   vss      {0.15f*cscale*wscale}
Cw_step_pb  step_pb   vss      {0.15f*cscale*wscale}
Cw_step_nb  step_nb   vss      {0.15f*cscale*wscale}
Cw_not4     not4      vss      {0.15f*cscale*wscale}
Cw_gate_p4  gate_p4   vss      {0.15f*cscale*wscale}
Cw_gate_n4  gate_n4   vss      {0.15f*cscale*wscale}
Cw_not3     not3      vss      {0.15f*cscale*wscale}
Cw_gate_p3  gate_p3   vss      {0.15f*cscale*wscale}
Cw_gate_n3  gate_n3   vss      {0.15f*cscale*wscale}
Cw_not2     not2      vss      {0.15f*cscale*wscale}
Cw_gate_p2  gate_p2   vss      {0.15f*cscale*wscale}
Cw_gate_n2  gate_n2   vss      {0.15f*cscale*wscale}
Cw_not1     not1      vss      {0.15f*cscale*wscale}
Cw_gate_p1  gate_p1   vss      {0.15f*cscale*wscale}
Cw_gate_n1  gate_n1   vss      {0.15f*cscale*wscale}
Cw_not0     not0      vss      {0.15f*cscale*wscale}
Cw_gate_p0  gate_p0   vss      {0.15f*cscale*wscale}
Cw_gate_n0  gate_n0   vss      {0.15f*cscale*wscale}
Cw_set      set       vss      {0.15f*cscale*wscale}
Cw_reset    reset     vss      {0.15f*cscale*wscale}
Cw_qb_x     qb_x      vss      {0.15f*cscale*wscale}
Cw_q_x      q_x       vss      {0.15f*cscale*wscale}
Cw_q        q         vss      {0.15f*cscale*wscale}
Cw_qb       qb        vss      {0.15f*cscale*wscale}
.ends slicer
