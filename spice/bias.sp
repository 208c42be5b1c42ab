* ============================================================================
* bias.sp  mirrors the bench reference to every block
* ============================================================================

.subckt bias ibias_in ib_dl2 ib_dl1 ib_dl0 ib_vtga3 ib_vtga2 ib_vtga1 ib_vtga0 ib_sum ib_misc vdd vss

* Each mirror is a stack on one gate over a source resistor. The stack acts as
* a long channel, and the resistor reduces the mismatch of the weak-inversion
* devices. Stack joints are shared diffusion and carry no wire load.

* ----------------------------------------------------------------------------
* Reference input, 100 uA
* ----------------------------------------------------------------------------
rin        ibias_in   in_top    {1000*rscale}        $ drain near the sink's, 0.1 V below the gate
Nin1       in_top     ibias_in  in_s1      vss  nmos_lvt  l=20n nfin=40  asej=2.916e-14 adej=2.916e-14 psej=2.214e-06 pdej=2.214e-06            $ 40 fins: 100 uA at 2.5 uA per fin
Nin2       in_s1      ibias_in  in_deg     vss  nmos_lvt  l=20n nfin=40  asej=2.916e-14 adej=2.916e-14 psej=2.214e-06 pdej=2.214e-06            $ in series with Nin1 for a long channel
rdeg_in    in_deg     vss       {1000*rscale}        $ 0.1 V degeneration
c_in       ibias_in   vss       {0.15f*cscale*wscale}
c_in_top   in_top     vss       {0.15f*cscale*wscale}
c_in_deg   in_deg     vss       {0.15f*cscale*wscale}

* ----------------------------------------------------------------------------
* Reference sink, 50 uA
* ----------------------------------------------------------------------------
Nsink1     pgate      ibias_in  sink_s1    vss  nmos_lvt  l=20n nfin=20  asej=1.458e-14 adej=1.458e-14 psej=1.134e-06 pdej=1.134e-06            $ half of Nin1: 50 uA
Nsink2     sink_s1    ibias_in  sink_deg   vss  nmos_lvt  l=20n nfin=20  asej=1.458e-14 adej=1.458e-14 psej=1.134e-06 pdej=1.134e-06            $ half of Nin2
rdeg_sink  sink_deg   vss       {2000*rscale}        $ twice rdeg_in at half the current
c_sink_deg sink_deg   vss       {0.15f*cscale*wscale}

* ----------------------------------------------------------------------------
* PMOS reference
* ----------------------------------------------------------------------------
* SLVT keeps pgate high enough for the sink stack at ss_cold.
rdeg_ref   vdd        ref_deg   {1500*rscale}        $ 75 mV degeneration
Nref1      ref_s1     pgate     ref_deg    vdd  pmos_slvt l=20n nfin=64  asej=4.666e-14 adej=4.666e-14 psej=3.51e-06 pdej=3.51e-06              $ 64 fins: 50 uA at 0.8 uA per fin
Nref2      ref_s2     pgate     ref_s1     vdd  pmos_slvt l=20n nfin=64  asej=4.666e-14 adej=4.666e-14 psej=3.51e-06 pdej=3.51e-06              $ in series with Nref1 for a long channel
Nref3      ref_top    pgate     ref_s2     vdd  pmos_slvt l=20n nfin=64  asej=4.666e-14 adej=4.666e-14 psej=3.51e-06 pdej=3.51e-06              $ in series with Nref1 for a long channel
rref       ref_top    pgate     {500*rscale}         $ reference sits at a 0.3 to 0.4 V output
c_ref_top  ref_top    vss       {0.15f*cscale*wscale}
c_ref_deg  ref_deg    vss       {0.15f*cscale*wscale}
c_pgate    pgate      vss       {0.15f*cscale*wscale}
cgate      pgate      vdd       {100f*cscale}        $ holds the gate line against receiver kicks

* ----------------------------------------------------------------------------
* Outputs, 50 uA each
* ----------------------------------------------------------------------------
rdeg_dl2   vdd        dl2_deg   {1500*rscale}        $ as rdeg_ref
Ndl2_1     dl2_s1     pgate     dl2_deg    vdd  pmos_slvt l=20n nfin=64  asej=4.666e-14 adej=4.666e-14 psej=3.51e-06 pdej=3.51e-06              $ as Nref1
Ndl2_2     dl2_s2     pgate     dl2_s1     vdd  pmos_slvt l=20n nfin=64  asej=4.666e-14 adej=4.666e-14 psej=3.51e-06 pdej=3.51e-06              $ as Nref2
Ndl2_3     ib_dl2     pgate     dl2_s2     vdd  pmos_slvt l=20n nfin=64  asej=4.666e-14 adej=4.666e-14 psej=3.51e-06 pdej=3.51e-06              $ as Nref3
c_dl2_deg  dl2_deg    vss       {0.15f*cscale*wscale}
c_dl2      ib_dl2     vss       {0.15f*cscale*wscale}

rdeg_dl1   vdd        dl1_deg   {1500*rscale}        $ as rdeg_ref
Ndl1_1     dl1_s1     pgate     dl1_deg    vdd  pmos_slvt l=20n nfin=64  asej=4.666e-14 adej=4.666e-14 psej=3.51e-06 pdej=3.51e-06              $ as Nref1
Ndl1_2     dl1_s2     pgate     dl1_s1     vdd  pmos_slvt l=20n nfin=64  asej=4.666e-14 adej=4.666e-14 psej=3.51e-06 pdej=3.51e-06              $ as Nref2
Ndl1_3     ib_dl1     pgate     dl1_s2     vdd  pmos_slvt l=20n nfin=64  asej=4.666e-14 adej=4.666e-14 psej=3.51e-06 pdej=3.51e-06              $ as Nref3
c_dl1_deg  dl1_deg    vss       {0.15f*cscale*wscale}
c_dl1      ib_dl1     vss       {0.15f*cscale*wscale}

rdeg_dl0   vdd        dl0_deg   {1500*rscale}        $ as rdeg_ref
Ndl0_1     dl0_s1     pgate     dl0_deg    vdd  pmos_slvt l=20n nfin=64  asej=4.666e-14 adej=4.666e-14 psej=3.51e-06 pdej=3.51e-06              $ as Nref1
Ndl0_2     dl0_s2     pgate     dl0_s1     vdd  pmos_slvt l=20n nfin=64  asej=4.666e-14 adej=4.666e-14 psej=3.51e-06 pdej=3.51e-06              $ as Nref2
Ndl0_3     ib_dl0     pgate     dl0_s2     vdd  pmos_slvt l=20n nfin=64  asej=4.666e-14 adej=4.666e-14 psej=3.51e-06 pdej=3.51e-06              $ as Nref3
c_dl0_deg  dl0_deg    vss       {0.15f*cscale*wscale}
c_dl0      ib_dl0     vss       {0.15f*cscale*wscale}

rdeg_vtga3 vdd        vtga3_deg {1500*rscale}        $ as rdeg_ref
Nvtga3_1   vtga3_s1   pgate     vtga3_deg  vdd  pmos_slvt l=20n nfin=64  asej=4.666e-14 adej=4.666e-14 psej=3.51e-06 pdej=3.51e-06              $ as Nref1
Nvtga3_2   vtga3_s2   pgate     vtga3_s1   vdd  pmos_slvt l=20n nfin=64  asej=4.666e-14 adej=4.666e-14 psej=3.51e-06 pdej=3.51e-06              $ as Nref2
Nvtga3_3   ib_vtga3   pgate     vtga3_s2   vdd  pmos_slvt l=20n nfin=64  asej=4.666e-14 adej=4.666e-14 psej=3.51e-06 pdej=3.51e-06              $ as Nref3
c_vtga3_deg vtga3_deg  vss       {0.15f*cscale*wscale}
c_vtga3    ib_vtga3   vss       {0.15f*cscale*wscale}

rdeg_vtga2 vdd        vtga2_deg {1500*rscale}        $ as rdeg_ref
Nvtga2_1   vtga2_s1   pgate     vtga2_deg  vdd  pmos_slvt l=20n nfin=64  asej=4.666e-14 adej=4.666e-14 psej=3.51e-06 pdej=3.51e-06              $ as Nref1
Nvtga2_2   vtga2_s2   pgate     vtga2_s1   vdd  pmos_slvt l=20n nfin=64  asej=4.666e-14 adej=4.666e-14 psej=3.51e-06 pdej=3.51e-06              $ as Nref2
Nvtga2_3   ib_vtga2   pgate     vtga2_s2   vdd  pmos_slvt l=20n nfin=64  asej=4.666e-14 adej=4.666e-14 psej=3.51e-06 pdej=3.51e-06              $ as Nref3
c_vtga2_deg vtga2_deg  vss       {0.15f*cscale*wscale}
c_vtga2    ib_vtga2   vss       {0.15f*cscale*wscale}

rdeg_vtga1 vdd        vtga1_deg {1500*rscale}        $ as rdeg_ref
Nvtga1_1   vtga1_s1   pgate     vtga1_deg  vdd  pmos_slvt l=20n nfin=64  asej=4.666e-14 adej=4.666e-14 psej=3.51e-06 pdej=3.51e-06              $ as Nref1
Nvtga1_2   vtga1_s2   pgate     vtga1_s1   vdd  pmos_slvt l=20n nfin=64  asej=4.666e-14 adej=4.666e-14 psej=3.51e-06 pdej=3.51e-06              $ as Nref2
Nvtga1_3   ib_vtga1   pgate     vtga1_s2   vdd  pmos_slvt l=20n nfin=64  asej=4.666e-14 adej=4.666e-14 psej=3.51e-06 pdej=3.51e-06              $ as Nref3
c_vtga1_deg vtga1_deg  vss       {0.15f*cscale*wscale}
c_vtga1    ib_vtga1   vss       {0.15f*cscale*wscale}

rdeg_vtga0 vdd        vtga0_deg {1500*rscale}        $ as rdeg_ref
Nvtga0_1   vtga0_s1   pgate     vtga0_deg  vdd  pmos_slvt l=20n nfin=64  asej=4.666e-14 adej=4.666e-14 psej=3.51e-06 pdej=3.51e-06              $ as Nref1
Nvtga0_2   vtga0_s2   pgate     vtga0_s1   vdd  pmos_slvt l=20n nfin=64  asej=4.666e-14 adej=4.666e-14 psej=3.51e-06 pdej=3.51e-06              $ as Nref2
Nvtga0_3   ib_vtga0   pgate     vtga0_s2   vdd  pmos_slvt l=20n nfin=64  asej=4.666e-14 adej=4.666e-14 psej=3.51e-06 pdej=3.51e-06              $ as Nref3
c_vtga0_deg vtga0_deg  vss       {0.15f*cscale*wscale}
c_vtga0    ib_vtga0   vss       {0.15f*cscale*wscale}

rdeg_sum   vdd        sum_deg   {1500*rscale}        $ as rdeg_ref
Nsum_1     sum_s1     pgate     sum_deg    vdd  pmos_slvt l=20n nfin=64  asej=4.666e-14 adej=4.666e-14 psej=3.51e-06 pdej=3.51e-06              $ as Nref1
Nsum_2     sum_s2     pgate     sum_s1     vdd  pmos_slvt l=20n nfin=64  asej=4.666e-14 adej=4.666e-14 psej=3.51e-06 pdej=3.51e-06              $ as Nref2
Nsum_3     ib_sum     pgate     sum_s2     vdd  pmos_slvt l=20n nfin=64  asej=4.666e-14 adej=4.666e-14 psej=3.51e-06 pdej=3.51e-06              $ as Nref3
c_sum_deg  sum_deg    vss       {0.15f*cscale*wscale}
c_sum      ib_sum     vss       {0.15f*cscale*wscale}

rdeg_misc  vdd        misc_deg  {1500*rscale}        $ as rdeg_ref
Nmisc_1    misc_s1    pgate     misc_deg   vdd  pmos_slvt l=20n nfin=64  asej=4.666e-14 adej=4.666e-14 psej=3.51e-06 pdej=3.51e-06              $ as Nref1
Nmisc_2    misc_s2    pgate     misc_s1    vdd  pmos_slvt l=20n nfin=64  asej=4.666e-14 adej=4.666e-14 psej=3.51e-06 pdej=3.51e-06              $ as Nref2
Nmisc_3    ib_misc    pgate     misc_s2    vdd  pmos_slvt l=20n nfin=64  asej=4.666e-14 adej=4.666e-14 psej=3.51e-06 pdej=3.51e-06              $ as Nref3
c_misc_deg misc_deg   vss       {0.15f*cscale*wscale}
c_misc     ib_misc    vss       {0.15f*cscale*wscale}

.ends bias
