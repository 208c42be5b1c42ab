* ============================================================================
* phase_mux.sp  eight-to-one mux of the monitor phases
* ============================================================================

.subckt phase_mux ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 sel2 sel1 sel0 clk_out vdd vss

* ----------------------------------------------------------------------------
* Select complements
* ----------------------------------------------------------------------------
Nsel0_n          sel0_b       sel0         vss          vss  nmos_lvt  l=20n nfin=1   asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ 1 fin: static select
Nsel0_p          sel0_b       sel0         vdd          vdd  pmos_lvt  l=20n nfin=1   asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ 1 fin: static select
c_sel0_b         sel0_b       vss          {0.15f*cscale*wscale}
Nsel1_n          sel1_b       sel1         vss          vss  nmos_lvt  l=20n nfin=1   asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ 1 fin: static select
Nsel1_p          sel1_b       sel1         vdd          vdd  pmos_lvt  l=20n nfin=1   asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ 1 fin: static select
c_sel1_b         sel1_b       vss          {0.15f*cscale*wscale}
Nsel2_n          sel2_b       sel2         vss          vss  nmos_lvt  l=20n nfin=1   asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ 1 fin: static select
Nsel2_p          sel2_b       sel2         vdd          vdd  pmos_lvt  l=20n nfin=1   asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ 1 fin: static select
c_sel2_b         sel2_b       vss          {0.15f*cscale*wscale}

* ----------------------------------------------------------------------------
* Phase inputs
* ----------------------------------------------------------------------------
Nin0_n           tree0_0      ph0          vss          vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ 4 fins: same load on every phase
Nin0_p           tree0_0      ph0          vdd          vdd  pmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ balances the NMOS
c_tree0_0        tree0_0      vss          {0.15f*cscale*wscale}
Nin1_n           tree0_1      ph1          vss          vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ 4 fins: same load on every phase
Nin1_p           tree0_1      ph1          vdd          vdd  pmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ balances the NMOS
c_tree0_1        tree0_1      vss          {0.15f*cscale*wscale}
Nin2_n           tree0_2      ph2          vss          vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ 4 fins: same load on every phase
Nin2_p           tree0_2      ph2          vdd          vdd  pmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ balances the NMOS
c_tree0_2        tree0_2      vss          {0.15f*cscale*wscale}
Nin3_n           tree0_3      ph3          vss          vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ 4 fins: same load on every phase
Nin3_p           tree0_3      ph3          vdd          vdd  pmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ balances the NMOS
c_tree0_3        tree0_3      vss          {0.15f*cscale*wscale}
Nin4_n           tree0_4      ph4          vss          vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ 4 fins: same load on every phase
Nin4_p           tree0_4      ph4          vdd          vdd  pmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ balances the NMOS
c_tree0_4        tree0_4      vss          {0.15f*cscale*wscale}
Nin5_n           tree0_5      ph5          vss          vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ 4 fins: same load on every phase
Nin5_p           tree0_5      ph5          vdd          vdd  pmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ balances the NMOS
c_tree0_5        tree0_5      vss          {0.15f*cscale*wscale}
Nin6_n           tree0_6      ph6          vss          vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ 4 fins: same load on every phase
Nin6_p           tree0_6      ph6          vdd          vdd  pmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ balances the NMOS
c_tree0_6        tree0_6      vss          {0.15f*cscale*wscale}
Nin7_n           tree0_7      ph7          vss          vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ 4 fins: same load on every phase
Nin7_p           tree0_7      ph7          vdd          vdd  pmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ balances the NMOS
c_tree0_7        tree0_7      vss          {0.15f*cscale*wscale}

* ----------------------------------------------------------------------------
* Transmission-gate tree
* ----------------------------------------------------------------------------
* Every phase passes three gates of the same size, so the 20 ps spacing holds.
Npass0_0_n       tree0_0      sel0_b       tree1_0      vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ 4 fins: under 1 kohm, three in series
Npass0_0_p       tree0_0      sel0         tree1_0      vdd  pmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ as Npass0_0_n
Npass0_1_n       tree0_1      sel0         tree1_0      vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ as Npass0_0_n
Npass0_1_p       tree0_1      sel0_b       tree1_0      vdd  pmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ as Npass0_1_n
c_tree1_0        tree1_0      vss          {0.15f*cscale*wscale}
Npass0_2_n       tree0_2      sel0_b       tree1_1      vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ as Npass0_0_n
Npass0_2_p       tree0_2      sel0         tree1_1      vdd  pmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ as Npass0_2_n
Npass0_3_n       tree0_3      sel0         tree1_1      vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ as Npass0_0_n
Npass0_3_p       tree0_3      sel0_b       tree1_1      vdd  pmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ as Npass0_3_n
c_tree1_1        tree1_1      vss          {0.15f*cscale*wscale}
Npass0_4_n       tree0_4      sel0_b       tree1_2      vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ as Npass0_0_n
Npass0_4_p       tree0_4      sel0         tree1_2      vdd  pmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ as Npass0_4_n
Npass0_5_n       tree0_5      sel0         tree1_2      vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ as Npass0_0_n
Npass0_5_p       tree0_5      sel0_b       tree1_2      vdd  pmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ as Npass0_5_n
c_tree1_2        tree1_2      vss          {0.15f*cscale*wscale}
Npass0_6_n       tree0_6      sel0_b       tree1_3      vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ as Npass0_0_n
Npass0_6_p       tree0_6      sel0         tree1_3      vdd  pmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ as Npass0_6_n
Npass0_7_n       tree0_7      sel0         tree1_3      vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ as Npass0_0_n
Npass0_7_p       tree0_7      sel0_b       tree1_3      vdd  pmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ as Npass0_7_n
c_tree1_3        tree1_3      vss          {0.15f*cscale*wscale}
Npass1_0_n       tree1_0      sel1_b       tree2_0      vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ as Npass0_0_n
Npass1_0_p       tree1_0      sel1         tree2_0      vdd  pmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ as Npass1_0_n
Npass1_1_n       tree1_1      sel1         tree2_0      vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ as Npass0_0_n
Npass1_1_p       tree1_1      sel1_b       tree2_0      vdd  pmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ as Npass1_1_n
c_tree2_0        tree2_0      vss          {0.15f*cscale*wscale}
Npass1_2_n       tree1_2      sel1_b       tree2_1      vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ as Npass0_0_n
Npass1_2_p       tree1_2      sel1         tree2_1      vdd  pmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ as Npass1_2_n
Npass1_3_n       tree1_3      sel1         tree2_1      vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ as Npass0_0_n
Npass1_3_p       tree1_3      sel1_b       tree2_1      vdd  pmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ as Npass1_3_n
c_tree2_1        tree2_1      vss          {0.15f*cscale*wscale}
Npass2_0_n       tree2_0      sel2_b       tree3        vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ as Npass0_0_n
Npass2_0_p       tree2_0      sel2         tree3        vdd  pmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ as Npass2_0_n
Npass2_1_n       tree2_1      sel2         tree3        vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ as Npass0_0_n
Npass2_1_p       tree2_1      sel2_b       tree3        vdd  pmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ as Npass2_1_n
c_tree3          tree3        vss          {0.15f*cscale*wscale}
Nout_n           clk_out      tree3        vss          vss  nmos_lvt  l=20n nfin=6   asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07        $ 6 fins: fine delay and divider inputs
Nout_p           clk_out      tree3        vdd          vdd  pmos_lvt  l=20n nfin=6   asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07        $ balances the NMOS
c_clk_out        clk_out      vss          {0.15f*cscale*wscale}

.ends phase_mux
