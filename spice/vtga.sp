* ============================================================================
* vtga.sp  tap gain amplifier of four binary Gilbert cells
* ============================================================================

.subckt vtga in_p in_n sum_p sum_n w4 w3 w2 w1 w0 en ibias vdd vss

* ----------------------------------------------------------------------------
* Bias and enable
* ----------------------------------------------------------------------------
* The enable shorts the ibias pin, which takes the shared gate line and every
* unit source down with it, so the signal path holds no switch.
Ndiode      ibias      ibias      vss        vss  nmos_lvt   l=20n nfin=46   asej=3.353e-14 adej=3.353e-14 psej=2.538e-06 pdej=2.538e-06   $ 50 uA at 1.1 uA per fin: units stay in weak inversion
Noff        ibias      en_b       vss        vss  nmos_lvt   l=20n nfin=4    asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07       $ sinks the 50 uA at under 20 mV when disabled
* Holds the gate line when a code change switches unit gates, which would
* otherwise kick the bias block's output.
cdecouple   ibias      vss        {500f*cscale}
Nenb_p      en_b       en         vdd        vdd  pmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ static inverter
Nenb_n      en_b       en         vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ static inverter
cen_b       en_b       vss        {0.15f*cscale*wscale}

* ----------------------------------------------------------------------------
* Sign rails
* ----------------------------------------------------------------------------
* Unit gates sit at the bias line or at vss. They are driven through NMOS
* pass devices from the line or from a sign rail, which settle a gate in well
* under 0.5 ns, and through parallel paths only: a series stack leaves its
* joint floating when both devices are off.
Nsb_p       sign_b     w4         vdd        vdd  pmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ static inverter
Nsb_n       sign_b     w4         vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ static inverter
Nrp_1       rail_pos   w4         ibias      vss  nmos_lvt   l=20n nfin=4    asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07       $ bias line when the weight is negative
Nrp_2       rail_pos   sign_b     vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ vss when the weight is positive
Nrn_1       rail_neg   sign_b     ibias      vss  nmos_lvt   l=20n nfin=4    asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07       $ bias line when the weight is positive
Nrn_2       rail_neg   w4         vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ vss when the weight is negative
csign_b     sign_b     vss        {0.15f*cscale*wscale}
crail_pos   rail_pos   vss        {0.15f*cscale*wscale}
crail_neg   rail_neg   vss        {0.15f*cscale*wscale}

* ----------------------------------------------------------------------------
* Cell of magnitude bit 3, 8 units
* ----------------------------------------------------------------------------
* Each bit has its own quad, degeneration and tails. A set bit puts the whole
* tail of its cell into pair a (positive weight) or pair b (negative), and a
* clear bit splits it equally, which cancels at the output. The weight is
* then a sum of equal unit transconductances. A single shared quad would make
* the weight expansive, because a degenerated pair's transconductance hardly
* depends on its tail until the tail is almost empty.
Nqa3_p      sum_n      in_p       src_a3p    vss  nmos_slvt  l=20n nfin=16   asej=1.166e-14 adej=1.166e-14 psej=9.18e-07 pdej=9.18e-07     $ 8 units of 2 fins: with 1 fin a unit VGS rises and left the tails 12 mV of margin at tt
Nqa3_n      sum_p      in_n       src_a3n    vss  nmos_slvt  l=20n nfin=16   asej=1.166e-14 adej=1.166e-14 psej=9.18e-07 pdej=9.18e-07     $ matches Nqa3_p
Nqb3_p      sum_p      in_p       src_b3p    vss  nmos_slvt  l=20n nfin=16   asej=1.166e-14 adej=1.166e-14 psej=9.18e-07 pdej=9.18e-07     $ matches Nqa3_p
Nqb3_n      sum_n      in_n       src_b3n    vss  nmos_slvt  l=20n nfin=16   asej=1.166e-14 adej=1.166e-14 psej=9.18e-07 pdej=9.18e-07     $ matches Nqa3_p
rdeg_a3     src_a3p    src_a3n    {1700*rscale}    $ 13.6 kohm a unit, 907 ohm for all 15: 0.7 dB at 0.3 V at tt, gain traded for it
rdeg_b3     src_b3p    src_b3n    {1700*rscale}    $ matches rdeg_a3
csrc_a3p    src_a3p    vss        {0.15f*cscale*wscale}
csrc_a3n    src_a3n    vss        {0.15f*cscale*wscale}
csrc_b3p    src_b3p    vss        {0.15f*cscale*wscale}
csrc_b3n    src_b3n    vss        {0.15f*cscale*wscale}

Nb3_p       b3_b       w3         vdd        vdd  pmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ static inverter
Nb3_n       b3_b       w3         vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ static inverter
cb3         b3_b       vss        {0.15f*cscale*wscale}

* positive unit, into pair a unless the weight is negative
Nga3_1      gpa3       b3_b       ibias      vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ line while the bit is clear
Nga3_2      gpa3       sign_b     ibias      vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ line while the weight is positive
Nga3_3      gpa3       w3         rail_neg   vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ low for a set bit and negative weight
Ngb3_1      gpb3       w3         rail_pos   vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ rail for a set bit
Ngb3_2      gpb3       b3_b       vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ low for a clear bit
Ngb3_3      gpb3       sign_b     vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ low for a positive weight
Nua3p1      src_a3p    gpa3       vss        vss  nmos_lvt   l=20n nfin=96   asej=6.998e-14 adej=6.998e-14 psej=5.238e-06 pdej=5.238e-06   $ 8 units of 12 fins, 13 uA each
Nua3p2      src_a3n    gpa3       vss        vss  nmos_lvt   l=20n nfin=96   asej=6.998e-14 adej=6.998e-14 psej=5.238e-06 pdej=5.238e-06   $ matches Nua3p1
Nub3p1      src_b3p    gpb3       vss        vss  nmos_lvt   l=20n nfin=96   asej=6.998e-14 adej=6.998e-14 psej=5.238e-06 pdej=5.238e-06   $ matches Nua3p1
Nub3p2      src_b3n    gpb3       vss        vss  nmos_lvt   l=20n nfin=96   asej=6.998e-14 adej=6.998e-14 psej=5.238e-06 pdej=5.238e-06   $ matches Nua3p1
cgpa3       gpa3       vss        {0.15f*cscale*wscale}
cgpb3       gpb3       vss        {0.15f*cscale*wscale}

* negative unit, into pair b unless the weight is positive
Ngn3_1      gnb3       b3_b       ibias      vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ line while the bit is clear
Ngn3_2      gnb3       w4         ibias      vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ line while the weight is negative
Ngn3_3      gnb3       w3         rail_pos   vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ low for a set bit and positive weight
Ngm3_1      gna3       w3         rail_neg   vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ rail for a set bit
Ngm3_2      gna3       b3_b       vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ low for a clear bit
Ngm3_3      gna3       w4         vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ low for a negative weight
Nub3n1      src_b3p    gnb3       vss        vss  nmos_lvt   l=20n nfin=96   asej=6.998e-14 adej=6.998e-14 psej=5.238e-06 pdej=5.238e-06   $ matches Nua3p1
Nub3n2      src_b3n    gnb3       vss        vss  nmos_lvt   l=20n nfin=96   asej=6.998e-14 adej=6.998e-14 psej=5.238e-06 pdej=5.238e-06   $ matches Nua3p1
Nua3n1      src_a3p    gna3       vss        vss  nmos_lvt   l=20n nfin=96   asej=6.998e-14 adej=6.998e-14 psej=5.238e-06 pdej=5.238e-06   $ matches Nua3p1
Nua3n2      src_a3n    gna3       vss        vss  nmos_lvt   l=20n nfin=96   asej=6.998e-14 adej=6.998e-14 psej=5.238e-06 pdej=5.238e-06   $ matches Nua3p1
cgnb3       gnb3       vss        {0.15f*cscale*wscale}
cgna3       gna3       vss        {0.15f*cscale*wscale}

* ----------------------------------------------------------------------------
* Cell of magnitude bit 2, 4 units
* ----------------------------------------------------------------------------
Nqa2_p      sum_n      in_p       src_a2p    vss  nmos_slvt  l=20n nfin=8    asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07     $ 4 units of 2 fins
Nqa2_n      sum_p      in_n       src_a2n    vss  nmos_slvt  l=20n nfin=8    asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07     $ matches Nqa2_p
Nqb2_p      sum_p      in_p       src_b2p    vss  nmos_slvt  l=20n nfin=8    asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07     $ matches Nqa2_p
Nqb2_n      sum_n      in_n       src_b2n    vss  nmos_slvt  l=20n nfin=8    asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07     $ matches Nqa2_p
rdeg_a2     src_a2p    src_a2n    {3400*rscale}    $ 13.6 kohm a unit
rdeg_b2     src_b2p    src_b2n    {3400*rscale}    $ matches rdeg_a2
csrc_a2p    src_a2p    vss        {0.15f*cscale*wscale}
csrc_a2n    src_a2n    vss        {0.15f*cscale*wscale}
csrc_b2p    src_b2p    vss        {0.15f*cscale*wscale}
csrc_b2n    src_b2n    vss        {0.15f*cscale*wscale}

Nb2_p       b2_b       w2         vdd        vdd  pmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ static inverter
Nb2_n       b2_b       w2         vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ static inverter
cb2         b2_b       vss        {0.15f*cscale*wscale}

* positive unit, into pair a unless the weight is negative
Nga2_1      gpa2       b2_b       ibias      vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ line while the bit is clear
Nga2_2      gpa2       sign_b     ibias      vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ line while the weight is positive
Nga2_3      gpa2       w2         rail_neg   vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ low for a set bit and negative weight
Ngb2_1      gpb2       w2         rail_pos   vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ rail for a set bit
Ngb2_2      gpb2       b2_b       vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ low for a clear bit
Ngb2_3      gpb2       sign_b     vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ low for a positive weight
Nua2p1      src_a2p    gpa2       vss        vss  nmos_lvt   l=20n nfin=48   asej=3.499e-14 adej=3.499e-14 psej=2.646e-06 pdej=2.646e-06   $ 4 units of 12 fins, 13 uA each
Nua2p2      src_a2n    gpa2       vss        vss  nmos_lvt   l=20n nfin=48   asej=3.499e-14 adej=3.499e-14 psej=2.646e-06 pdej=2.646e-06   $ matches Nua2p1
Nub2p1      src_b2p    gpb2       vss        vss  nmos_lvt   l=20n nfin=48   asej=3.499e-14 adej=3.499e-14 psej=2.646e-06 pdej=2.646e-06   $ matches Nua2p1
Nub2p2      src_b2n    gpb2       vss        vss  nmos_lvt   l=20n nfin=48   asej=3.499e-14 adej=3.499e-14 psej=2.646e-06 pdej=2.646e-06   $ matches Nua2p1
cgpa2       gpa2       vss        {0.15f*cscale*wscale}
cgpb2       gpb2       vss        {0.15f*cscale*wscale}

* negative unit, into pair b unless the weight is positive
Ngn2_1      gnb2       b2_b       ibias      vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ line while the bit is clear
Ngn2_2      gnb2       w4         ibias      vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ line while the weight is negative
Ngn2_3      gnb2       w2         rail_pos   vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ low for a set bit and positive weight
Ngm2_1      gna2       w2         rail_neg   vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ rail for a set bit
Ngm2_2      gna2       b2_b       vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ low for a clear bit
Ngm2_3      gna2       w4         vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ low for a negative weight
Nub2n1      src_b2p    gnb2       vss        vss  nmos_lvt   l=20n nfin=48   asej=3.499e-14 adej=3.499e-14 psej=2.646e-06 pdej=2.646e-06   $ matches Nua2p1
Nub2n2      src_b2n    gnb2       vss        vss  nmos_lvt   l=20n nfin=48   asej=3.499e-14 adej=3.499e-14 psej=2.646e-06 pdej=2.646e-06   $ matches Nua2p1
Nua2n1      src_a2p    gna2       vss        vss  nmos_lvt   l=20n nfin=48   asej=3.499e-14 adej=3.499e-14 psej=2.646e-06 pdej=2.646e-06   $ matches Nua2p1
Nua2n2      src_a2n    gna2       vss        vss  nmos_lvt   l=20n nfin=48   asej=3.499e-14 adej=3.499e-14 psej=2.646e-06 pdej=2.646e-06   $ matches Nua2p1
cgnb2       gnb2       vss        {0.15f*cscale*wscale}
cgna2       gna2       vss        {0.15f*cscale*wscale}

* ----------------------------------------------------------------------------
* Cell of magnitude bit 1, 2 units
* ----------------------------------------------------------------------------
Nqa1_p      sum_n      in_p       src_a1p    vss  nmos_slvt  l=20n nfin=4    asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07       $ 2 units of 2 fins
Nqa1_n      sum_p      in_n       src_a1n    vss  nmos_slvt  l=20n nfin=4    asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07       $ matches Nqa1_p
Nqb1_p      sum_p      in_p       src_b1p    vss  nmos_slvt  l=20n nfin=4    asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07       $ matches Nqa1_p
Nqb1_n      sum_n      in_n       src_b1n    vss  nmos_slvt  l=20n nfin=4    asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07       $ matches Nqa1_p
rdeg_a1     src_a1p    src_a1n    {6800*rscale}    $ 13.6 kohm a unit
rdeg_b1     src_b1p    src_b1n    {6800*rscale}    $ matches rdeg_a1
csrc_a1p    src_a1p    vss        {0.15f*cscale*wscale}
csrc_a1n    src_a1n    vss        {0.15f*cscale*wscale}
csrc_b1p    src_b1p    vss        {0.15f*cscale*wscale}
csrc_b1n    src_b1n    vss        {0.15f*cscale*wscale}

Nb1_p       b1_b       w1         vdd        vdd  pmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ static inverter
Nb1_n       b1_b       w1         vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ static inverter
cb1         b1_b       vss        {0.15f*cscale*wscale}

* positive unit, into pair a unless the weight is negative
Nga1_1      gpa1       b1_b       ibias      vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ line while the bit is clear
Nga1_2      gpa1       sign_b     ibias      vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ line while the weight is positive
Nga1_3      gpa1       w1         rail_neg   vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ low for a set bit and negative weight
Ngb1_1      gpb1       w1         rail_pos   vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ rail for a set bit
Ngb1_2      gpb1       b1_b       vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ low for a clear bit
Ngb1_3      gpb1       sign_b     vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ low for a positive weight
Nua1p1      src_a1p    gpa1       vss        vss  nmos_lvt   l=20n nfin=24   asej=1.75e-14 adej=1.75e-14 psej=1.35e-06 pdej=1.35e-06       $ 2 units of 12 fins, 13 uA each
Nua1p2      src_a1n    gpa1       vss        vss  nmos_lvt   l=20n nfin=24   asej=1.75e-14 adej=1.75e-14 psej=1.35e-06 pdej=1.35e-06       $ matches Nua1p1
Nub1p1      src_b1p    gpb1       vss        vss  nmos_lvt   l=20n nfin=24   asej=1.75e-14 adej=1.75e-14 psej=1.35e-06 pdej=1.35e-06       $ matches Nua1p1
Nub1p2      src_b1n    gpb1       vss        vss  nmos_lvt   l=20n nfin=24   asej=1.75e-14 adej=1.75e-14 psej=1.35e-06 pdej=1.35e-06       $ matches Nua1p1
cgpa1       gpa1       vss        {0.15f*cscale*wscale}
cgpb1       gpb1       vss        {0.15f*cscale*wscale}

* negative unit, into pair b unless the weight is positive
Ngn1_1      gnb1       b1_b       ibias      vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ line while the bit is clear
Ngn1_2      gnb1       w4         ibias      vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ line while the weight is negative
Ngn1_3      gnb1       w1         rail_pos   vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ low for a set bit and positive weight
Ngm1_1      gna1       w1         rail_neg   vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ rail for a set bit
Ngm1_2      gna1       b1_b       vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ low for a clear bit
Ngm1_3      gna1       w4         vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ low for a negative weight
Nub1n1      src_b1p    gnb1       vss        vss  nmos_lvt   l=20n nfin=24   asej=1.75e-14 adej=1.75e-14 psej=1.35e-06 pdej=1.35e-06       $ matches Nua1p1
Nub1n2      src_b1n    gnb1       vss        vss  nmos_lvt   l=20n nfin=24   asej=1.75e-14 adej=1.75e-14 psej=1.35e-06 pdej=1.35e-06       $ matches Nua1p1
Nua1n1      src_a1p    gna1       vss        vss  nmos_lvt   l=20n nfin=24   asej=1.75e-14 adej=1.75e-14 psej=1.35e-06 pdej=1.35e-06       $ matches Nua1p1
Nua1n2      src_a1n    gna1       vss        vss  nmos_lvt   l=20n nfin=24   asej=1.75e-14 adej=1.75e-14 psej=1.35e-06 pdej=1.35e-06       $ matches Nua1p1
cgnb1       gnb1       vss        {0.15f*cscale*wscale}
cgna1       gna1       vss        {0.15f*cscale*wscale}

* ----------------------------------------------------------------------------
* Cell of magnitude bit 0, 1 unit
* ----------------------------------------------------------------------------
Nqa0_p      sum_n      in_p       src_a0p    vss  nmos_slvt  l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ 1 unit of 2 fins
Nqa0_n      sum_p      in_n       src_a0n    vss  nmos_slvt  l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ matches Nqa0_p
Nqb0_p      sum_p      in_p       src_b0p    vss  nmos_slvt  l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ matches Nqa0_p
Nqb0_n      sum_n      in_n       src_b0n    vss  nmos_slvt  l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ matches Nqa0_p
rdeg_a0     src_a0p    src_a0n    {13600*rscale}   $ 13.6 kohm a unit
rdeg_b0     src_b0p    src_b0n    {13600*rscale}   $ matches rdeg_a0
csrc_a0p    src_a0p    vss        {0.15f*cscale*wscale}
csrc_a0n    src_a0n    vss        {0.15f*cscale*wscale}
csrc_b0p    src_b0p    vss        {0.15f*cscale*wscale}
csrc_b0n    src_b0n    vss        {0.15f*cscale*wscale}

Nb0_p       b0_b       w0         vdd        vdd  pmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ static inverter
Nb0_n       b0_b       w0         vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ static inverter
cb0         b0_b       vss        {0.15f*cscale*wscale}

* positive unit, into pair a unless the weight is negative
Nga0_1      gpa0       b0_b       ibias      vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ line while the bit is clear
Nga0_2      gpa0       sign_b     ibias      vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ line while the weight is positive
Nga0_3      gpa0       w0         rail_neg   vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ low for a set bit and negative weight
Ngb0_1      gpb0       w0         rail_pos   vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ rail for a set bit
Ngb0_2      gpb0       b0_b       vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ low for a clear bit
Ngb0_3      gpb0       sign_b     vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ low for a positive weight
Nua0p1      src_a0p    gpa0       vss        vss  nmos_lvt   l=20n nfin=12   asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07     $ 1 unit of 12 fins, 13 uA: VDSAT 70 mV at ss_cold
Nua0p2      src_a0n    gpa0       vss        vss  nmos_lvt   l=20n nfin=12   asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07     $ matches Nua0p1
Nub0p1      src_b0p    gpb0       vss        vss  nmos_lvt   l=20n nfin=12   asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07     $ matches Nua0p1
Nub0p2      src_b0n    gpb0       vss        vss  nmos_lvt   l=20n nfin=12   asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07     $ matches Nua0p1
cgpa0       gpa0       vss        {0.15f*cscale*wscale}
cgpb0       gpb0       vss        {0.15f*cscale*wscale}

* negative unit, into pair b unless the weight is positive
Ngn0_1      gnb0       b0_b       ibias      vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ line while the bit is clear
Ngn0_2      gnb0       w4         ibias      vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ line while the weight is negative
Ngn0_3      gnb0       w0         rail_pos   vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ low for a set bit and positive weight
Ngm0_1      gna0       w0         rail_neg   vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ rail for a set bit
Ngm0_2      gna0       b0_b       vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ low for a clear bit
Ngm0_3      gna0       w4         vss        vss  nmos_lvt   l=20n nfin=2    asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07     $ low for a negative weight
Nub0n1      src_b0p    gnb0       vss        vss  nmos_lvt   l=20n nfin=12   asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07     $ matches Nua0p1
Nub0n2      src_b0n    gnb0       vss        vss  nmos_lvt   l=20n nfin=12   asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07     $ matches Nua0p1
Nua0n1      src_a0p    gna0       vss        vss  nmos_lvt   l=20n nfin=12   asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07     $ matches Nua0p1
Nua0n2      src_a0n    gna0       vss        vss  nmos_lvt   l=20n nfin=12   asej=8.748e-15 adej=8.748e-15 psej=7.02e-07 pdej=7.02e-07     $ matches Nua0p1
cgnb0       gnb0       vss        {0.15f*cscale*wscale}
cgna0       gna0       vss        {0.15f*cscale*wscale}
.ends vtga
