* ============================================================================
* sum_load.sp  summing load, bleed, common-mode loop, offset DAC
* ============================================================================

.subckt sum_load sum_p sum_n tap_en3 tap_en2 tap_en1 tap_en0 sofs5 sofs4 sofs3 sofs2 sofs1 sofs0 ibias vdd vss

* ----------------------------------------------------------------------------
* Summing resistors
* ----------------------------------------------------------------------------
rload_p     vdd        sum_p      {600*rscale}  $ above this the bleed output conductance sets the gain
rload_n     vdd        sum_n      {600*rscale}  $ matches rload_p
cwire_p     sum_p      vss        {2f*cscale*wscale}
cwire_n     sum_n      vss        {2f*cscale*wscale}

* ----------------------------------------------------------------------------
* Bias input
* ----------------------------------------------------------------------------
Ndiode      ibias      ibias      vss        vss  nmos_lvt   l=20n nfin=8    asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07    $ 50 uA at 6 uA per fin
* Holds the gate line when an offset code change switches DAC gates.
cdecouple   ibias      vss        {200f*cscale}
Npref_n     vbp        ibias      vss        vss  nmos_lvt   l=20n nfin=4    asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07      $ 25 uA into the bleed reference
Npref_p     vbp        vbp        vdd        vdd  pmos_lvt   l=20n nfin=12   asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07    $ 2 uA per fin like the legs
cvbp        vbp        vss        {0.15f*cscale*wscale}

* ----------------------------------------------------------------------------
* Bleed leg 3, on with tap 3
* ----------------------------------------------------------------------------
Nlsw3_p     gleg3      tap_en3    vdd        vdd  pmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ parks the leg gate at vdd
Nlsw3_n     gleg3      tap_en3    vbp        vss  nmos_slvt  l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ passes the reference gate
Nleg3_p     sum_p      gleg3      vdd        vdd  pmos_lvt   l=20n nfin=100  asej=7.29e-14 adej=7.29e-14 psej=5.454e-06 pdej=5.454e-06    $ 100 fins on Npref_p's 12: 0.19 mA at tt, half the tap current a side
Nleg3_n     sum_n      gleg3      vdd        vdd  pmos_lvt   l=20n nfin=100  asej=7.29e-14 adej=7.29e-14 psej=5.454e-06 pdej=5.454e-06    $ matches Nleg3_p
cgleg3      gleg3      vss        {0.15f*cscale*wscale}

* ----------------------------------------------------------------------------
* Bleed leg 2, on with tap 2
* ----------------------------------------------------------------------------
Nlsw2_p     gleg2      tap_en2    vdd        vdd  pmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ parks the leg gate at vdd
Nlsw2_n     gleg2      tap_en2    vbp        vss  nmos_slvt  l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ passes the reference gate
Nleg2_p     sum_p      gleg2      vdd        vdd  pmos_lvt   l=20n nfin=100  asej=7.29e-14 adej=7.29e-14 psej=5.454e-06 pdej=5.454e-06    $ 100 fins on Npref_p's 12: 0.19 mA at tt, half the tap current a side
Nleg2_n     sum_n      gleg2      vdd        vdd  pmos_lvt   l=20n nfin=100  asej=7.29e-14 adej=7.29e-14 psej=5.454e-06 pdej=5.454e-06    $ matches Nleg2_p
cgleg2      gleg2      vss        {0.15f*cscale*wscale}

* ----------------------------------------------------------------------------
* Bleed leg 1, on with tap 1
* ----------------------------------------------------------------------------
Nlsw1_p     gleg1      tap_en1    vdd        vdd  pmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ parks the leg gate at vdd
Nlsw1_n     gleg1      tap_en1    vbp        vss  nmos_slvt  l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ passes the reference gate
Nleg1_p     sum_p      gleg1      vdd        vdd  pmos_lvt   l=20n nfin=100  asej=7.29e-14 adej=7.29e-14 psej=5.454e-06 pdej=5.454e-06    $ 100 fins on Npref_p's 12: 0.19 mA at tt, half the tap current a side
Nleg1_n     sum_n      gleg1      vdd        vdd  pmos_lvt   l=20n nfin=100  asej=7.29e-14 adej=7.29e-14 psej=5.454e-06 pdej=5.454e-06    $ matches Nleg1_p
cgleg1      gleg1      vss        {0.15f*cscale*wscale}

* ----------------------------------------------------------------------------
* Bleed leg 0, on with tap 0
* ----------------------------------------------------------------------------
Nlsw0_p     gleg0      tap_en0    vdd        vdd  pmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ parks the leg gate at vdd
Nlsw0_n     gleg0      tap_en0    vbp        vss  nmos_slvt  l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ passes the reference gate
Nleg0_p     sum_p      gleg0      vdd        vdd  pmos_lvt   l=20n nfin=100  asej=7.29e-14 adej=7.29e-14 psej=5.454e-06 pdej=5.454e-06    $ 100 fins on Npref_p's 12: 0.19 mA at tt, half the tap current a side
Nleg0_n     sum_n      gleg0      vdd        vdd  pmos_lvt   l=20n nfin=100  asej=7.29e-14 adej=7.29e-14 psej=5.454e-06 pdej=5.454e-06    $ matches Nleg0_p
cgleg0      gleg0      vss        {0.15f*cscale*wscale}

* ----------------------------------------------------------------------------
* Common-mode loop
* ----------------------------------------------------------------------------
* The loop holds the common mode at 0.755 of vdd. The reference is a ratio of
* vdd because a bias current through a resistor would move 15 % with the
* resistor spread. The sense divider brings the common mode down to 0.86 of
* its value so that the NMOS pair keeps its tail and output saturated.
rsense_p    sum_p      cm_sense   {20k*rscale}
rsense_n    sum_n      cm_sense   {20k*rscale}
rsense_g    cm_sense   vss        {60k*rscale}
rref_t      vdd        ref        {35.3k*rscale}
rref_b      ref        vss        {64.7k*rscale}
ccm         cm_sense   vss        {0.15f*cscale*wscale}
cref        ref        vss        {0.15f*cscale*wscale}

Ntail       ota_s      ibias      vss        vss  nmos_lvt   l=20n nfin=4    asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07      $ 25 uA tail
Nin_cm      ota_d      cm_sense   ota_s      vss  nmos_slvt  l=20n nfin=4    asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07      $ weak inversion for gain
Nin_ref     ota_out    ref        ota_s      vss  nmos_slvt  l=20n nfin=4    asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07      $ matches Nin_cm
Nld_d       ota_d      ota_d      vdd        vdd  pmos_lvt   l=20n nfin=4    asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07      $ mirror load
Nld_o       ota_out    ota_d      vdd        vdd  pmos_lvt   l=20n nfin=4    asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07      $ matches Nld_d
ccomp       ota_out    vdd        {100f*cscale}  $ dominant pole of the loop
cota_s      ota_s      vss        {0.15f*cscale*wscale}
cota_d      ota_d      vss        {0.15f*cscale*wscale}
cota_out    ota_out    vss        {0.15f*cscale*wscale}

Nloop1_p    sum_p      ota_out    vdd        vdd  pmos_lvt   l=20n nfin=96   asej=6.998e-14 adej=6.998e-14 psej=5.238e-06 pdej=5.238e-06  $ four of 96 fins: 0.5 mA a side at 1.3 uA per fin in four-tap mode
Nloop2_p    sum_p      ota_out    vdd        vdd  pmos_lvt   l=20n nfin=96   asej=6.998e-14 adej=6.998e-14 psej=5.238e-06 pdej=5.238e-06  $ matches Nloop1_p
Nloop3_p    sum_p      ota_out    vdd        vdd  pmos_lvt   l=20n nfin=96   asej=6.998e-14 adej=6.998e-14 psej=5.238e-06 pdej=5.238e-06  $ matches Nloop1_p
Nloop4_p    sum_p      ota_out    vdd        vdd  pmos_lvt   l=20n nfin=96   asej=6.998e-14 adej=6.998e-14 psej=5.238e-06 pdej=5.238e-06  $ matches Nloop1_p
Nloop1_n    sum_n      ota_out    vdd        vdd  pmos_lvt   l=20n nfin=96   asej=6.998e-14 adej=6.998e-14 psej=5.238e-06 pdej=5.238e-06  $ matches Nloop1_p
Nloop2_n    sum_n      ota_out    vdd        vdd  pmos_lvt   l=20n nfin=96   asej=6.998e-14 adej=6.998e-14 psej=5.238e-06 pdej=5.238e-06  $ matches Nloop1_p
Nloop3_n    sum_n      ota_out    vdd        vdd  pmos_lvt   l=20n nfin=96   asej=6.998e-14 adej=6.998e-14 psej=5.238e-06 pdej=5.238e-06  $ matches Nloop1_p
Nloop4_n    sum_n      ota_out    vdd        vdd  pmos_lvt   l=20n nfin=96   asej=6.998e-14 adej=6.998e-14 psej=5.238e-06 pdej=5.238e-06  $ matches Nloop1_p

* ----------------------------------------------------------------------------
* Offset current DAC
* ----------------------------------------------------------------------------
* sofs5 high sinks from sum_p. Gates sit at the ibias line or at vss and are
* driven through NMOS pass devices in parallel only, so no node floats.
Nsofs_p     sofs5_b    sofs5      vdd        vdd  pmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ static inverter
Nsofs_n     sofs5_b    sofs5      vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ static inverter
Nrp_1       rail_p     sofs5      ibias      vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ bias line when sofs5 is high
Nrp_2       rail_p     sofs5_b    vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ vss when sofs5 is low
Nrn_1       rail_n     sofs5_b    ibias      vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ bias line when sofs5 is low
Nrn_2       rail_n     sofs5      vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ vss when sofs5 is high
csofs5_b    sofs5_b    vss        {0.15f*cscale*wscale}
crail_p     rail_p     vss        {0.15f*cscale*wscale}
crail_n     rail_n     vss        {0.15f*cscale*wscale}

* magnitude bit 4
Nob4_p      ob4_b      sofs4      vdd        vdd  pmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ static inverter
Nob4_n      ob4_b      sofs4      vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ static inverter
Ngp4_1      gofs4_p    sofs4      rail_p     vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ rail for a set bit
Ngp4_2      gofs4_p    ob4_b      vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ low for a clear bit
Ngp4_3      gofs4_p    sofs5_b    vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ low while sofs5 is low
Ngn4_1      gofs4_n    sofs4      rail_n     vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ rail for a set bit
Ngn4_2      gofs4_n    ob4_b      vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ low for a clear bit
Ngn4_3      gofs4_n    sofs5      vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ low while sofs5 is high
Nofs4_p     sum_p      gofs4_p    vss        vss  nmos_lvt   l=20n nfin=96   asej=6.998e-14 adej=6.998e-14 psej=5.238e-06 pdej=5.238e-06  $ 16 units of 37 uA
Nofs4_n     sum_n      gofs4_n    vss        vss  nmos_lvt   l=20n nfin=96   asej=6.998e-14 adej=6.998e-14 psej=5.238e-06 pdej=5.238e-06  $ matches Nofs4_p
cob4        ob4_b      vss        {0.15f*cscale*wscale}
cgofs4_p    gofs4_p    vss        {0.15f*cscale*wscale}
cgofs4_n    gofs4_n    vss        {0.15f*cscale*wscale}

* magnitude bit 3
Nob3_p      ob3_b      sofs3      vdd        vdd  pmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ static inverter
Nob3_n      ob3_b      sofs3      vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ static inverter
Ngp3_1      gofs3_p    sofs3      rail_p     vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ rail for a set bit
Ngp3_2      gofs3_p    ob3_b      vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ low for a clear bit
Ngp3_3      gofs3_p    sofs5_b    vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ low while sofs5 is low
Ngn3_1      gofs3_n    sofs3      rail_n     vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ rail for a set bit
Ngn3_2      gofs3_n    ob3_b      vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ low for a clear bit
Ngn3_3      gofs3_n    sofs5      vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ low while sofs5 is high
Nofs3_p     sum_p      gofs3_p    vss        vss  nmos_lvt   l=20n nfin=48   asej=3.499e-14 adej=3.499e-14 psej=2.646e-06 pdej=2.646e-06  $ 8 units of 37 uA
Nofs3_n     sum_n      gofs3_n    vss        vss  nmos_lvt   l=20n nfin=48   asej=3.499e-14 adej=3.499e-14 psej=2.646e-06 pdej=2.646e-06  $ matches Nofs3_p
cob3        ob3_b      vss        {0.15f*cscale*wscale}
cgofs3_p    gofs3_p    vss        {0.15f*cscale*wscale}
cgofs3_n    gofs3_n    vss        {0.15f*cscale*wscale}

* magnitude bit 2
Nob2_p      ob2_b      sofs2      vdd        vdd  pmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ static inverter
Nob2_n      ob2_b      sofs2      vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ static inverter
Ngp2_1      gofs2_p    sofs2      rail_p     vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ rail for a set bit
Ngp2_2      gofs2_p    ob2_b      vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ low for a clear bit
Ngp2_3      gofs2_p    sofs5_b    vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ low while sofs5 is low
Ngn2_1      gofs2_n    sofs2      rail_n     vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ rail for a set bit
Ngn2_2      gofs2_n    ob2_b      vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ low for a clear bit
Ngn2_3      gofs2_n    sofs5      vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ low while sofs5 is high
Nofs2_p     sum_p      gofs2_p    vss        vss  nmos_lvt   l=20n nfin=24   asej=1.75e-14 adej=1.75e-14 psej=1.35e-06 pdej=1.35e-06      $ 4 units of 37 uA
Nofs2_n     sum_n      gofs2_n    vss        vss  nmos_lvt   l=20n nfin=24   asej=1.75e-14 adej=1.75e-14 psej=1.35e-06 pdej=1.35e-06      $ matches Nofs2_p
cob2        ob2_b      vss        {0.15f*cscale*wscale}
cgofs2_p    gofs2_p    vss        {0.15f*cscale*wscale}
cgofs2_n    gofs2_n    vss        {0.15f*cscale*wscale}

* magnitude bit 1
Nob1_p      ob1_b      sofs1      vdd        vdd  pmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ static inverter
Nob1_n      ob1_b      sofs1      vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ static inverter
Ngp1_1      gofs1_p    sofs1      rail_p     vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ rail for a set bit
Ngp1_2      gofs1_p    ob1_b      vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ low for a clear bit
Ngp1_3      gofs1_p    sofs5_b    vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ low while sofs5 is low
Ngn1_1      gofs1_n    sofs1      rail_n     vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ rail for a set bit
Ngn1_2      gofs1_n    ob1_b      vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ low for a clear bit
Ngn1_3      gofs1_n    sofs5      vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ low while sofs5 is high
Nofs1_p     sum_p      gofs1_p    vss        vss  nmos_lvt   l=20n nfin=12   asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07    $ 2 units of 37 uA
Nofs1_n     sum_n      gofs1_n    vss        vss  nmos_lvt   l=20n nfin=12   asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07    $ matches Nofs1_p
cob1        ob1_b      vss        {0.15f*cscale*wscale}
cgofs1_p    gofs1_p    vss        {0.15f*cscale*wscale}
cgofs1_n    gofs1_n    vss        {0.15f*cscale*wscale}

* magnitude bit 0
Nob0_p      ob0_b      sofs0      vdd        vdd  pmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ static inverter
Nob0_n      ob0_b      sofs0      vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ static inverter
Ngp0_1      gofs0_p    sofs0      rail_p     vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ rail for a set bit
Ngp0_2      gofs0_p    ob0_b      vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ low for a clear bit
Ngp0_3      gofs0_p    sofs5_b    vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ low while sofs5 is low
Ngn0_1      gofs0_n    sofs0      rail_n     vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ rail for a set bit
Ngn0_2      gofs0_n    ob0_b      vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ low for a clear bit
Ngn0_3      gofs0_n    sofs5      vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07    $ low while sofs5 is high
Nofs0_p     sum_p      gofs0_p    vss        vss  nmos_lvt   l=20n nfin=6    asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07    $ 1 unit of 37 uA: 6.4 mV at tt, 31 units give 200 mV
Nofs0_n     sum_n      gofs0_n    vss        vss  nmos_lvt   l=20n nfin=6    asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07    $ matches Nofs0_p
cob0        ob0_b      vss        {0.15f*cscale*wscale}
cgofs0_p    gofs0_p    vss        {0.15f*cscale*wscale}
cgofs0_n    gofs0_n    vss        {0.15f*cscale*wscale}

.ends sum_load
