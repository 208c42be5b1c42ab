* ============================================================================
* delay_line.sp  tunable CML delay line for the FFE taps
* ============================================================================

.subckt delay_line in_p in_n out_p out_n dly5 dly4 dly3 dly2 dly1 dly0 en ibias vdd vss

* ----------------------------------------------------------------------------
* Enable and bias
* ----------------------------------------------------------------------------
Np_en     en_b     en       vdd      vdd  pmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07  pdej=1.62e-07  $ 2 fins: static level
Nn_en     en_b     en       vss      vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07  pdej=1.62e-07  $ 2 fins: static level
Ndiode    ibias    ibias    vss      vss  nmos_lvt  l=20n nfin=24  asej=1.75e-14  adej=1.75e-14  psej=1.35e-06  pdej=1.35e-06  $ 50 uA at 2.1 uA per fin, the unit tail density
Nenoff    ibias    en_b     vss      vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07   pdej=2.7e-07   $ sinks the 50 uA at a few mV when disabled
Npoff     vbp      en       vdd      vdd  pmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07  pdej=1.62e-07  $ parks the bleed gates at vdd when disabled
Nshoff    vsh      en_b     vss      vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07   pdej=2.7e-07   $ outruns the gain amplifier output when disabled
c_en_b    en_b     vss      {0.15f*cscale*wscale}

* ----------------------------------------------------------------------------
* Reference string
* ----------------------------------------------------------------------------
* The string sets the common-mode target at 0.772 of vdd and the replica
* input step at 0.05 of vdd, so both follow the supply rather than the
* resistor spread.
rstop     vdd      ref_hi   {12180*rscale}       $ string, 11 uA
rsm1      ref_hi   ref_cm   {1500*rscale}        $ string
rsm2      ref_cm   ref_lo   {1500*rscale}        $ string
rsbot     ref_lo   ref_sw   {44820*rscale}       $ string
Nstr      ref_sw   en       vss      vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07   pdej=2.7e-07   $ string switch, 1.3 kohm under 44 kohm
c_ref_hi  ref_hi   vss      {0.15f*cscale*wscale}
c_ref_cm  ref_cm   vss      {0.15f*cscale*wscale}
c_ref_lo  ref_lo   vss      {0.15f*cscale*wscale}
c_ref_sw  ref_sw   vss      {0.15f*cscale*wscale}

* ----------------------------------------------------------------------------
* Replica cell
* ----------------------------------------------------------------------------
* One least-significant unit cell with its own load, driven by the string.
* The common-mode amplifier sets the bleed gates and the gain amplifier the
* source shunts of every stage, so each stage holds the replica's level and
* gain at every corner.
Nrtp      r_sp     ibias    vss      vss  nmos_lvt  l=20n nfin=6   asej=4.374e-15 adej=4.374e-15 psej=3.78e-07  pdej=3.78e-07  $ unit tail, 12.5 uA
Nrtn      r_sn     ibias    vss      vss  nmos_lvt  l=20n nfin=6   asej=4.374e-15 adej=4.374e-15 psej=3.78e-07  pdej=3.78e-07  $ unit tail
Nrip      r_on     ref_hi   r_sp     vss  nmos_lvt  l=20n nfin=3   asej=2.187e-15 adej=2.187e-15 psej=2.16e-07  pdej=2.16e-07  $ unit input
Nrin      r_op     ref_lo   r_sn     vss  nmos_lvt  l=20n nfin=3   asej=2.187e-15 adej=2.187e-15 psej=2.16e-07  pdej=2.16e-07  $ unit input
rrs       r_sp     r_sn     {24750*rscale}       $ unit degeneration
Nrsh      r_sp     vsh      r_sn     vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07  pdej=1.62e-07  $ unit shunt
rrlp      vdd      r_op     {16500*rscale}       $ 15 times the stage load
rrln      vdd      r_on     {16500*rscale}       $ 15 times the stage load
Nrbp      r_op     vbp      vdd      vdd  pmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07  pdej=1.62e-07  $ unit bleed
Nrbn      r_on     vbp      vdd      vdd  pmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07  pdej=1.62e-07  $ unit bleed
rrap      r_op     r_cm     {1.65meg*rscale}     $ 1 percent of the replica load
rran      r_on     r_cm     {1.65meg*rscale}     $ 1 percent of the replica load
c_r_sp    r_sp     vss      {0.15f*cscale*wscale}
c_r_sn    r_sn     vss      {0.15f*cscale*wscale}
c_r_op    r_op     vss      {0.15f*cscale*wscale}
c_r_on    r_on     vss      {0.15f*cscale*wscale}
c_r_cm    r_cm     vss      {0.15f*cscale*wscale}

* ----------------------------------------------------------------------------
* Common-mode amplifier
* ----------------------------------------------------------------------------
Nct       c_tail   ibias    vss      vss  nmos_lvt  l=20n nfin=5   asej=3.645e-15 adej=3.645e-15 psej=3.24e-07  pdej=3.24e-07  $ 10 uA tail
Nca       c_d      r_cm     c_tail   vss  nmos_lvt  l=20n nfin=1   asej=7.29e-16  adej=7.29e-16  psej=1.08e-07  pdej=1.08e-07  $ 5 uA in 1 fin
Ncb       vbp      ref_cm   c_tail   vss  nmos_lvt  l=20n nfin=1   asej=7.29e-16  adej=7.29e-16  psej=1.08e-07  pdej=1.08e-07  $ matches Nca
Ncpd      c_d      c_d      vdd      vdd  pmos_slvt l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07   pdej=2.7e-07   $ slvt keeps its drain high for the inputs
Ncpm      vbp      c_d      vdd      vdd  pmos_slvt l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07   pdej=2.7e-07   $ matches Ncpd
c_c_tail  c_tail   vss      {0.15f*cscale*wscale}
c_c_d     c_d      vss      {0.15f*cscale*wscale}
c_vbp     vbp      vss      {0.15f*cscale*wscale}

* ----------------------------------------------------------------------------
* Gain amplifier
* ----------------------------------------------------------------------------
* The first stage compares the replica output step with the string step,
* pair against pair, so a common-mode error of the replica does not enter
* the gain. The second stage gives the loop its gain, and csh is its
* dominant pole.
Ngt       g_tail   ibias    vss      vss  nmos_lvt  l=20n nfin=5   asej=3.645e-15 adej=3.645e-15 psej=3.24e-07  pdej=3.24e-07  $ 10 uA tail
Ngu       h_tail   ibias    vss      vss  nmos_lvt  l=20n nfin=5   asej=3.645e-15 adej=3.645e-15 psej=3.24e-07  pdej=3.24e-07  $ 10 uA tail
Nga       g_o      ref_hi   g_tail   vss  nmos_lvt  l=20n nfin=1   asej=7.29e-16  adej=7.29e-16  psej=1.08e-07  pdej=1.08e-07  $ 5 uA in 1 fin, linear over the 35 mV step
Ngb       g_d      ref_lo   g_tail   vss  nmos_lvt  l=20n nfin=1   asej=7.29e-16  adej=7.29e-16  psej=1.08e-07  pdej=1.08e-07  $ matches Nga
Ngc       g_d      r_op     h_tail   vss  nmos_lvt  l=20n nfin=1   asej=7.29e-16  adej=7.29e-16  psej=1.08e-07  pdej=1.08e-07  $ matches Nga
Ngd       g_o      r_on     h_tail   vss  nmos_lvt  l=20n nfin=1   asej=7.29e-16  adej=7.29e-16  psej=1.08e-07  pdej=1.08e-07  $ matches Nga
Ngpd      g_d      g_d      vdd      vdd  pmos_slvt l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07   pdej=2.7e-07   $ slvt keeps its drain high for the inputs
Ngpm      g_o      g_d      vdd      vdd  pmos_slvt l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07   pdej=2.7e-07   $ matches Ngpd
Ngcs      vsh      g_o      vdd      vdd  pmos_slvt l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07   pdej=2.7e-07   $ 10 uA at the mirror's gate voltage
Ngcl      vsh      ibias    vss      vss  nmos_lvt  l=20n nfin=5   asej=3.645e-15 adej=3.645e-15 psej=3.24e-07  pdej=3.24e-07  $ 10 uA load
csh       vsh      vss      {200f*cscale}        $ dominant pole of the gain loop
c_g_tail  g_tail   vss      {0.15f*cscale*wscale}
c_h_tail  h_tail   vss      {0.15f*cscale*wscale}
c_g_d     g_d      vss      {0.15f*cscale*wscale}
c_g_o     g_o      vss      {0.15f*cscale*wscale}

* ----------------------------------------------------------------------------
* Slow path, stage 1
* ----------------------------------------------------------------------------
* Each stage is 15 unit cells in one, so the replica tracks it exactly.
* The switched loads join the two bottom plates, so a load that is off
* hangs only its switch on the node, and 10 Mohm keepers give the plates
* their DC level.
Nt1p      s1_sp    ibias    vss      vss  nmos_lvt  l=20n nfin=90  asej=6.561e-14 adej=6.561e-14 psej=4.914e-06 pdej=4.914e-06 $ 15 unit tails, 188 uA
Nt1n      s1_sn    ibias    vss      vss  nmos_lvt  l=20n nfin=90  asej=6.561e-14 adej=6.561e-14 psej=4.914e-06 pdej=4.914e-06 $ matches Nt1p
Ni1p      s1_n     in_p     s1_sp    vss  nmos_lvt  l=20n nfin=45  asej=3.28e-14  adej=3.28e-14  psej=2.484e-06 pdej=2.484e-06 $ 15 unit inputs, 4 uA per fin
Ni1n      s1_p     in_n     s1_sn    vss  nmos_lvt  l=20n nfin=45  asej=3.28e-14  adej=3.28e-14  psej=2.484e-06 pdej=2.484e-06 $ matches Ni1p
rs1       s1_sp    s1_sn    {1650*rscale}        $ gain just under 1 with the shunt off
Nsh1      s1_sp    vsh      s1_sn    vss  nmos_lvt  l=20n nfin=30  asej=2.187e-14 adej=2.187e-14 psej=1.674e-06 pdej=1.674e-06 $ gain trim, 15 unit shunts
rl1p      vdd      s1_p     {1100*rscale}        $ 0.2 V drop at the tail current
rl1n      vdd      s1_n     {1100*rscale}        $ 0.2 V drop at the tail current
Nb1p      s1_p     vbp      vdd      vdd  pmos_lvt  l=20n nfin=30  asej=2.187e-14 adej=2.187e-14 psej=1.674e-06 pdej=1.674e-06 $ 31 uA at 1 uA per fin for low vdssat
Nb1n      s1_n     vbp      vdd      vdd  pmos_lvt  l=20n nfin=30  asej=2.187e-14 adej=2.187e-14 psej=1.674e-06 pdej=1.674e-06 $ matches Nb1p
cc1p4     s1_p     s1_p4    {9.5f*cscale}        $ load 1: near 40 ps at ss_cold
cc1n4     s1_n     s1_n4    {9.5f*cscale}        $ load 1
Nsw14     s1_p4    dly4     s1_n4    vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07   pdej=2.7e-07   $ 1.4 kohm on, 7 ps with its loads
rk1p4     s1_p4    vss      {10meg*rscale}       $ keeper
rk1n4     s1_n4    vss      {10meg*rscale}       $ keeper
cc1p5     s1_p     s1_p5    {14f*cscale}         $ load 2: near 40 ps at tt
cc1n5     s1_n     s1_n5    {14f*cscale}         $ load 2
Nsw15     s1_p5    dly5     s1_n5    vss  nmos_lvt  l=20n nfin=8   asej=5.832e-15 adej=5.832e-15 psej=4.86e-07  pdej=4.86e-07  $ 0.7 kohm on, 5 ps with its loads
rk1p5     s1_p5    vss      {10meg*rscale}       $ keeper
rk1n5     s1_n5    vss      {10meg*rscale}       $ keeper
c_s1_sp   s1_sp    vss      {0.15f*cscale*wscale}
c_s1_sn   s1_sn    vss      {0.15f*cscale*wscale}
c_s1_p4   s1_p4    vss      {0.15f*cscale*wscale}
c_s1_n4   s1_n4    vss      {0.15f*cscale*wscale}
c_s1_p5   s1_p5    vss      {0.15f*cscale*wscale}
c_s1_n5   s1_n5    vss      {0.15f*cscale*wscale}
c_s1_p    s1_p     vss      {2f*cscale*wscale}
c_s1_n    s1_n     vss      {2f*cscale*wscale}

* ----------------------------------------------------------------------------
* Slow path, stage 2
* ----------------------------------------------------------------------------
Nt2p      s2_sp    ibias    vss      vss  nmos_lvt  l=20n nfin=90  asej=6.561e-14 adej=6.561e-14 psej=4.914e-06 pdej=4.914e-06 $ 15 unit tails, 188 uA
Nt2n      s2_sn    ibias    vss      vss  nmos_lvt  l=20n nfin=90  asej=6.561e-14 adej=6.561e-14 psej=4.914e-06 pdej=4.914e-06 $ matches Nt2p
Ni2p      s2_n     s1_p     s2_sp    vss  nmos_lvt  l=20n nfin=45  asej=3.28e-14  adej=3.28e-14  psej=2.484e-06 pdej=2.484e-06 $ 15 unit inputs, 4 uA per fin
Ni2n      s2_p     s1_n     s2_sn    vss  nmos_lvt  l=20n nfin=45  asej=3.28e-14  adej=3.28e-14  psej=2.484e-06 pdej=2.484e-06 $ matches Ni2p
rs2       s2_sp    s2_sn    {1650*rscale}        $ gain just under 1 with the shunt off
Nsh2      s2_sp    vsh      s2_sn    vss  nmos_lvt  l=20n nfin=30  asej=2.187e-14 adej=2.187e-14 psej=1.674e-06 pdej=1.674e-06 $ gain trim, 15 unit shunts
rl2p      vdd      s2_p     {1100*rscale}        $ 0.2 V drop at the tail current
rl2n      vdd      s2_n     {1100*rscale}        $ 0.2 V drop at the tail current
Nb2p      s2_p     vbp      vdd      vdd  pmos_lvt  l=20n nfin=30  asej=2.187e-14 adej=2.187e-14 psej=1.674e-06 pdej=1.674e-06 $ 31 uA at 1 uA per fin for low vdssat
Nb2n      s2_n     vbp      vdd      vdd  pmos_lvt  l=20n nfin=30  asej=2.187e-14 adej=2.187e-14 psej=1.674e-06 pdej=1.674e-06 $ matches Nb2p
cc2p4     s2_p     s2_p4    {9.5f*cscale}        $ load 1: near 40 ps at ss_cold
cc2n4     s2_n     s2_n4    {9.5f*cscale}        $ load 1
Nsw24     s2_p4    dly4     s2_n4    vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07   pdej=2.7e-07   $ 1.4 kohm on, 7 ps with its loads
rk2p4     s2_p4    vss      {10meg*rscale}       $ keeper
rk2n4     s2_n4    vss      {10meg*rscale}       $ keeper
cc2p5     s2_p     s2_p5    {14f*cscale}         $ load 2: near 40 ps at tt
cc2n5     s2_n     s2_n5    {14f*cscale}         $ load 2
Nsw25     s2_p5    dly5     s2_n5    vss  nmos_lvt  l=20n nfin=8   asej=5.832e-15 adej=5.832e-15 psej=4.86e-07  pdej=4.86e-07  $ 0.7 kohm on, 5 ps with its loads
rk2p5     s2_p5    vss      {10meg*rscale}       $ keeper
rk2n5     s2_n5    vss      {10meg*rscale}       $ keeper
c_s2_sp   s2_sp    vss      {0.15f*cscale*wscale}
c_s2_sn   s2_sn    vss      {0.15f*cscale*wscale}
c_s2_p4   s2_p4    vss      {0.15f*cscale*wscale}
c_s2_n4   s2_n4    vss      {0.15f*cscale*wscale}
c_s2_p5   s2_p5    vss      {0.15f*cscale*wscale}
c_s2_n5   s2_n5    vss      {0.15f*cscale*wscale}
c_s2_p    s2_p     vss      {2f*cscale*wscale}
c_s2_n    s2_n     vss      {2f*cscale*wscale}

* ----------------------------------------------------------------------------
* Interpolator
* ----------------------------------------------------------------------------
* Each bit moves weighted unit cells between the fast path (in) and the slow
* path (s2), so the tail current, gain and common mode of the output do not
* change with the code. A unit's tail gate is passed from the bias by one
* switch and held at vss by a 10 Mohm keeper, so a code change settles in
* about 50 ns, which a static code allows. The fast-path switch is a PMOS
* that passes the 0.3 V bias with its gate at vss.

* bit 0, weight 1
Nguf0     guf0     dly0     ibias    vdd  pmos_slvt l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07   pdej=2.7e-07   $ on while dly0 is low, 5 kohm at ss_cold
rkuf0     guf0     vss      {10meg*rscale}       $ keeper
Ntuf0p    uf0_sp   guf0     vss      vss  nmos_lvt  l=20n nfin=6   asej=4.374e-15 adej=4.374e-15 psej=3.78e-07  pdej=3.78e-07  $ 1 unit tail
Ntuf0n    uf0_sn   guf0     vss      vss  nmos_lvt  l=20n nfin=6   asej=4.374e-15 adej=4.374e-15 psej=3.78e-07  pdej=3.78e-07  $ 1 unit tail
Niuf0p    out_n    in_p     uf0_sp   vss  nmos_lvt  l=20n nfin=3   asej=2.187e-15 adej=2.187e-15 psej=2.16e-07  pdej=2.16e-07  $ 1 unit input
Niuf0n    out_p    in_n     uf0_sn   vss  nmos_lvt  l=20n nfin=3   asej=2.187e-15 adej=2.187e-15 psej=2.16e-07  pdej=2.16e-07  $ 1 unit input
rsuf0     uf0_sp   uf0_sn   {24750*rscale}       $ 1 unit degeneration
Nshuf0    uf0_sp   vsh      uf0_sn   vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07  pdej=1.62e-07  $ 1 unit shunt
c_guf0    guf0     vss      {0.15f*cscale*wscale}
c_uf0_sp  uf0_sp   vss      {0.15f*cscale*wscale}
c_uf0_sn  uf0_sn   vss      {0.15f*cscale*wscale}
Ngus0     gus0     dly0     ibias    vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07  pdej=1.62e-07  $ on with dly0
rkus0     gus0     vss      {10meg*rscale}       $ keeper
Ntus0p    us0_sp   gus0     vss      vss  nmos_lvt  l=20n nfin=6   asej=4.374e-15 adej=4.374e-15 psej=3.78e-07  pdej=3.78e-07  $ 1 unit tail
Ntus0n    us0_sn   gus0     vss      vss  nmos_lvt  l=20n nfin=6   asej=4.374e-15 adej=4.374e-15 psej=3.78e-07  pdej=3.78e-07  $ 1 unit tail
Nius0p    out_n    s2_p     us0_sp   vss  nmos_lvt  l=20n nfin=3   asej=2.187e-15 adej=2.187e-15 psej=2.16e-07  pdej=2.16e-07  $ 1 unit input
Nius0n    out_p    s2_n     us0_sn   vss  nmos_lvt  l=20n nfin=3   asej=2.187e-15 adej=2.187e-15 psej=2.16e-07  pdej=2.16e-07  $ 1 unit input
rsus0     us0_sp   us0_sn   {24750*rscale}       $ 1 unit degeneration
Nshus0    us0_sp   vsh      us0_sn   vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07  pdej=1.62e-07  $ 1 unit shunt
c_gus0    gus0     vss      {0.15f*cscale*wscale}
c_us0_sp  us0_sp   vss      {0.15f*cscale*wscale}
c_us0_sn  us0_sn   vss      {0.15f*cscale*wscale}

* bit 1, weight 2
Nguf1     guf1     dly1     ibias    vdd  pmos_slvt l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07   pdej=2.7e-07   $ on while dly1 is low, 5 kohm at ss_cold
rkuf1     guf1     vss      {10meg*rscale}       $ keeper
Ntuf1p    uf1_sp   guf1     vss      vss  nmos_lvt  l=20n nfin=12  asej=8.748e-15 adej=8.748e-15 psej=7.02e-07  pdej=7.02e-07  $ 2 unit tails
Ntuf1n    uf1_sn   guf1     vss      vss  nmos_lvt  l=20n nfin=12  asej=8.748e-15 adej=8.748e-15 psej=7.02e-07  pdej=7.02e-07  $ 2 unit tails
Niuf1p    out_n    in_p     uf1_sp   vss  nmos_lvt  l=20n nfin=6   asej=4.374e-15 adej=4.374e-15 psej=3.78e-07  pdej=3.78e-07  $ 2 unit inputs
Niuf1n    out_p    in_n     uf1_sn   vss  nmos_lvt  l=20n nfin=6   asej=4.374e-15 adej=4.374e-15 psej=3.78e-07  pdej=3.78e-07  $ 2 unit inputs
rsuf1     uf1_sp   uf1_sn   {12375*rscale}       $ 2 unit degenerations
Nshuf1    uf1_sp   vsh      uf1_sn   vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07   pdej=2.7e-07   $ 2 unit shunts
c_guf1    guf1     vss      {0.15f*cscale*wscale}
c_uf1_sp  uf1_sp   vss      {0.15f*cscale*wscale}
c_uf1_sn  uf1_sn   vss      {0.15f*cscale*wscale}
Ngus1     gus1     dly1     ibias    vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07  pdej=1.62e-07  $ on with dly1
rkus1     gus1     vss      {10meg*rscale}       $ keeper
Ntus1p    us1_sp   gus1     vss      vss  nmos_lvt  l=20n nfin=12  asej=8.748e-15 adej=8.748e-15 psej=7.02e-07  pdej=7.02e-07  $ 2 unit tails
Ntus1n    us1_sn   gus1     vss      vss  nmos_lvt  l=20n nfin=12  asej=8.748e-15 adej=8.748e-15 psej=7.02e-07  pdej=7.02e-07  $ 2 unit tails
Nius1p    out_n    s2_p     us1_sp   vss  nmos_lvt  l=20n nfin=6   asej=4.374e-15 adej=4.374e-15 psej=3.78e-07  pdej=3.78e-07  $ 2 unit inputs
Nius1n    out_p    s2_n     us1_sn   vss  nmos_lvt  l=20n nfin=6   asej=4.374e-15 adej=4.374e-15 psej=3.78e-07  pdej=3.78e-07  $ 2 unit inputs
rsus1     us1_sp   us1_sn   {12375*rscale}       $ 2 unit degenerations
Nshus1    us1_sp   vsh      us1_sn   vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07   pdej=2.7e-07   $ 2 unit shunts
c_gus1    gus1     vss      {0.15f*cscale*wscale}
c_us1_sp  us1_sp   vss      {0.15f*cscale*wscale}
c_us1_sn  us1_sn   vss      {0.15f*cscale*wscale}

* bit 2, weight 4
Nguf2     guf2     dly2     ibias    vdd  pmos_slvt l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07   pdej=2.7e-07   $ on while dly2 is low, 5 kohm at ss_cold
rkuf2     guf2     vss      {10meg*rscale}       $ keeper
Ntuf2p    uf2_sp   guf2     vss      vss  nmos_lvt  l=20n nfin=24  asej=1.75e-14  adej=1.75e-14  psej=1.35e-06  pdej=1.35e-06  $ 4 unit tails
Ntuf2n    uf2_sn   guf2     vss      vss  nmos_lvt  l=20n nfin=24  asej=1.75e-14  adej=1.75e-14  psej=1.35e-06  pdej=1.35e-06  $ 4 unit tails
Niuf2p    out_n    in_p     uf2_sp   vss  nmos_lvt  l=20n nfin=12  asej=8.748e-15 adej=8.748e-15 psej=7.02e-07  pdej=7.02e-07  $ 4 unit inputs
Niuf2n    out_p    in_n     uf2_sn   vss  nmos_lvt  l=20n nfin=12  asej=8.748e-15 adej=8.748e-15 psej=7.02e-07  pdej=7.02e-07  $ 4 unit inputs
rsuf2     uf2_sp   uf2_sn   {6187*rscale}        $ 4 unit degenerations
Nshuf2    uf2_sp   vsh      uf2_sn   vss  nmos_lvt  l=20n nfin=8   asej=5.832e-15 adej=5.832e-15 psej=4.86e-07  pdej=4.86e-07  $ 4 unit shunts
c_guf2    guf2     vss      {0.15f*cscale*wscale}
c_uf2_sp  uf2_sp   vss      {0.15f*cscale*wscale}
c_uf2_sn  uf2_sn   vss      {0.15f*cscale*wscale}
Ngus2     gus2     dly2     ibias    vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07  pdej=1.62e-07  $ on with dly2
rkus2     gus2     vss      {10meg*rscale}       $ keeper
Ntus2p    us2_sp   gus2     vss      vss  nmos_lvt  l=20n nfin=24  asej=1.75e-14  adej=1.75e-14  psej=1.35e-06  pdej=1.35e-06  $ 4 unit tails
Ntus2n    us2_sn   gus2     vss      vss  nmos_lvt  l=20n nfin=24  asej=1.75e-14  adej=1.75e-14  psej=1.35e-06  pdej=1.35e-06  $ 4 unit tails
Nius2p    out_n    s2_p     us2_sp   vss  nmos_lvt  l=20n nfin=12  asej=8.748e-15 adej=8.748e-15 psej=7.02e-07  pdej=7.02e-07  $ 4 unit inputs
Nius2n    out_p    s2_n     us2_sn   vss  nmos_lvt  l=20n nfin=12  asej=8.748e-15 adej=8.748e-15 psej=7.02e-07  pdej=7.02e-07  $ 4 unit inputs
rsus2     us2_sp   us2_sn   {6187*rscale}        $ 4 unit degenerations
Nshus2    us2_sp   vsh      us2_sn   vss  nmos_lvt  l=20n nfin=8   asej=5.832e-15 adej=5.832e-15 psej=4.86e-07  pdej=4.86e-07  $ 4 unit shunts
c_gus2    gus2     vss      {0.15f*cscale*wscale}
c_us2_sp  us2_sp   vss      {0.15f*cscale*wscale}
c_us2_sn  us2_sn   vss      {0.15f*cscale*wscale}

* bit 3, weight 8
Nguf3     guf3     dly3     ibias    vdd  pmos_slvt l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07   pdej=2.7e-07   $ on while dly3 is low, 5 kohm at ss_cold
rkuf3     guf3     vss      {10meg*rscale}       $ keeper
Ntuf3p    uf3_sp   guf3     vss      vss  nmos_lvt  l=20n nfin=48  asej=3.499e-14 adej=3.499e-14 psej=2.646e-06 pdej=2.646e-06 $ 8 unit tails
Ntuf3n    uf3_sn   guf3     vss      vss  nmos_lvt  l=20n nfin=48  asej=3.499e-14 adej=3.499e-14 psej=2.646e-06 pdej=2.646e-06 $ 8 unit tails
Niuf3p    out_n    in_p     uf3_sp   vss  nmos_lvt  l=20n nfin=24  asej=1.75e-14  adej=1.75e-14  psej=1.35e-06  pdej=1.35e-06  $ 8 unit inputs
Niuf3n    out_p    in_n     uf3_sn   vss  nmos_lvt  l=20n nfin=24  asej=1.75e-14  adej=1.75e-14  psej=1.35e-06  pdej=1.35e-06  $ 8 unit inputs
rsuf3     uf3_sp   uf3_sn   {3093*rscale}        $ 8 unit degenerations
Nshuf3    uf3_sp   vsh      uf3_sn   vss  nmos_lvt  l=20n nfin=16  asej=1.166e-14 adej=1.166e-14 psej=9.18e-07  pdej=9.18e-07  $ 8 unit shunts
c_guf3    guf3     vss      {0.15f*cscale*wscale}
c_uf3_sp  uf3_sp   vss      {0.15f*cscale*wscale}
c_uf3_sn  uf3_sn   vss      {0.15f*cscale*wscale}
Ngus3     gus3     dly3     ibias    vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07  pdej=1.62e-07  $ on with dly3
rkus3     gus3     vss      {10meg*rscale}       $ keeper
Ntus3p    us3_sp   gus3     vss      vss  nmos_lvt  l=20n nfin=48  asej=3.499e-14 adej=3.499e-14 psej=2.646e-06 pdej=2.646e-06 $ 8 unit tails
Ntus3n    us3_sn   gus3     vss      vss  nmos_lvt  l=20n nfin=48  asej=3.499e-14 adej=3.499e-14 psej=2.646e-06 pdej=2.646e-06 $ 8 unit tails
Nius3p    out_n    s2_p     us3_sp   vss  nmos_lvt  l=20n nfin=24  asej=1.75e-14  adej=1.75e-14  psej=1.35e-06  pdej=1.35e-06  $ 8 unit inputs
Nius3n    out_p    s2_n     us3_sn   vss  nmos_lvt  l=20n nfin=24  asej=1.75e-14  adej=1.75e-14  psej=1.35e-06  pdej=1.35e-06  $ 8 unit inputs
rsus3     us3_sp   us3_sn   {3093*rscale}        $ 8 unit degenerations
Nshus3    us3_sp   vsh      us3_sn   vss  nmos_lvt  l=20n nfin=16  asej=1.166e-14 adej=1.166e-14 psej=9.18e-07  pdej=9.18e-07  $ 8 unit shunts
c_gus3    gus3     vss      {0.15f*cscale*wscale}
c_us3_sp  us3_sp   vss      {0.15f*cscale*wscale}
c_us3_sn  us3_sn   vss      {0.15f*cscale*wscale}

* ----------------------------------------------------------------------------
* Output load
* ----------------------------------------------------------------------------
rlop      vdd      out_p    {1100*rscale}        $ 0.2 V drop at the tail current
rlon      vdd      out_n    {1100*rscale}        $ 0.2 V drop at the tail current
Nbop      out_p    vbp      vdd      vdd  pmos_lvt  l=20n nfin=30  asej=2.187e-14 adej=2.187e-14 psej=1.674e-06 pdej=1.674e-06 $ matches Nb1p
Nbon      out_n    vbp      vdd      vdd  pmos_lvt  l=20n nfin=30  asej=2.187e-14 adej=2.187e-14 psej=1.674e-06 pdej=1.674e-06 $ matches Nb1p
c_out_p   out_p    vss      {2f*cscale*wscale}
c_out_n   out_n    vss      {2f*cscale*wscale}

.ends delay_line
