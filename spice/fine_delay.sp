* ============================================================================
* fine_delay.sp  switched-load delay for the monitor clock
* ============================================================================

.subckt fine_delay clk_in fine3 fine2 fine1 fine0 clk_out vdd vss

* ----------------------------------------------------------------------------
* Code complements
* ----------------------------------------------------------------------------
Nfine0_n         fine0_b      fine0        vss          vss  nmos_lvt  l=20n nfin=1   asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ 1 fin: static code
Nfine0_p         fine0_b      fine0        vdd          vdd  pmos_lvt  l=20n nfin=1   asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ 1 fin: static code
c_fine0_b        fine0_b      vss          {0.15f*cscale*wscale}
Nfine1_n         fine1_b      fine1        vss          vss  nmos_lvt  l=20n nfin=1   asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ 1 fin: static code
Nfine1_p         fine1_b      fine1        vdd          vdd  pmos_lvt  l=20n nfin=1   asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ 1 fin: static code
c_fine1_b        fine1_b      vss          {0.15f*cscale*wscale}
Nfine2_n         fine2_b      fine2        vss          vss  nmos_lvt  l=20n nfin=1   asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ 1 fin: static code
Nfine2_p         fine2_b      fine2        vdd          vdd  pmos_lvt  l=20n nfin=1   asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ 1 fin: static code
c_fine2_b        fine2_b      vss          {0.15f*cscale*wscale}
Nfine3_n         fine3_b      fine3        vss          vss  nmos_lvt  l=20n nfin=1   asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ 1 fin: static code
Nfine3_p         fine3_b      fine3        vdd          vdd  pmos_lvt  l=20n nfin=1   asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07          $ 1 fin: static code
c_fine3_b        fine3_b      vss          {0.15f*cscale*wscale}

* ----------------------------------------------------------------------------
* Delay chain
* ----------------------------------------------------------------------------
Nbuffer_n        stage0       clk_in       vss          vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ 4 fins: isolates the mux from the load
Nbuffer_p        stage0       clk_in       vdd          vdd  pmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ balances the NMOS
c_stage0         stage0       vss          {0.15f*cscale*wscale}
Nstage1_n        stage1       stage0       vss          vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ 4 fins: sets the step with the unit load
Nstage1_p        stage1       stage0       vdd          vdd  pmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ balances the NMOS
c_stage1         stage1       vss          {0.15f*cscale*wscale}
Nstage2_n        stage2       stage1       vss          vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ 4 fins: sets the step with the unit load
Nstage2_p        stage2       stage1       vdd          vdd  pmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ balances the NMOS
c_stage2         stage2       vss          {0.15f*cscale*wscale}
Nstage3_n        stage3       stage2       vss          vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ 4 fins: sets the step with the unit load
Nstage3_p        stage3       stage2       vdd          vdd  pmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ balances the NMOS
c_stage3         stage3       vss          {0.15f*cscale*wscale}
Nstage4_n        stage4       stage3       vss          vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ 4 fins: sets the step with the unit load
Nstage4_p        stage4       stage3       vdd          vdd  pmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ balances the NMOS
c_stage4         stage4       vss          {0.15f*cscale*wscale}
Nout_n           clk_out      stage4       vss          vss  nmos_lvt  l=20n nfin=6   asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07        $ 6 fins: drives the edge gate
Nout_p           clk_out      stage4       vdd          vdd  pmos_lvt  l=20n nfin=6   asej=4.374e-15 adej=4.374e-15 psej=3.78e-07 pdej=3.78e-07        $ balances the NMOS
c_clk_out        clk_out      vss          {0.15f*cscale*wscale}

* ----------------------------------------------------------------------------
* Switched loads
* ----------------------------------------------------------------------------
* Every unit is the same transmission gate and capacitor, spread over the
* 4 stages so that no node slows past the half period. Bit 3 carries 2.3
* units of capacitance a stage, because with 2 units code 8 lands only
* 0.04 ps after code 7 at tt. The resistor gives the floating plate of an
* open unit a DC path for the operating point.
Nsw3_1_n         stage1       fine3        load3_1      vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ 4 fins: 2 units, switch well below the driver
Nsw3_1_p         stage1       fine3_b      load3_1      vdd  pmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ as Nsw3_1_n
cload3_1         load3_1      vss          {0.82f*cscale}    $ 2.3 units of 0.35 fF, see above
rleak3_1         load3_1      vss          {1g*rscale}
c_load3_1        load3_1      vss          {0.15f*cscale*wscale}
Nsw3_2_n         stage2       fine3        load3_2      vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ 4 fins: 2 units, switch well below the driver
Nsw3_2_p         stage2       fine3_b      load3_2      vdd  pmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ as Nsw3_2_n
cload3_2         load3_2      vss          {0.82f*cscale}    $ 2.3 units of 0.35 fF, see above
rleak3_2         load3_2      vss          {1g*rscale}
c_load3_2        load3_2      vss          {0.15f*cscale*wscale}
Nsw3_3_n         stage3       fine3        load3_3      vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ 4 fins: 2 units, switch well below the driver
Nsw3_3_p         stage3       fine3_b      load3_3      vdd  pmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ as Nsw3_3_n
cload3_3         load3_3      vss          {0.82f*cscale}    $ 2.3 units of 0.35 fF, see above
rleak3_3         load3_3      vss          {1g*rscale}
c_load3_3        load3_3      vss          {0.15f*cscale*wscale}
Nsw3_4_n         stage4       fine3        load3_4      vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ 4 fins: 2 units, switch well below the driver
Nsw3_4_p         stage4       fine3_b      load3_4      vdd  pmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07          $ as Nsw3_4_n
cload3_4         load3_4      vss          {0.82f*cscale}    $ 2.3 units of 0.35 fF, see above
rleak3_4         load3_4      vss          {1g*rscale}
c_load3_4        load3_4      vss          {0.15f*cscale*wscale}
Nsw2_1_n         stage1       fine2        load2_1      vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ 2 fins: 1 unit, switch well below the driver
Nsw2_1_p         stage1       fine2_b      load2_1      vdd  pmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ as Nsw2_1_n
cload2_1         load2_1      vss          {0.35f*cscale}    $ 1 unit of 0.35 fF
rleak2_1         load2_1      vss          {1g*rscale}
c_load2_1        load2_1      vss          {0.15f*cscale*wscale}
Nsw2_2_n         stage2       fine2        load2_2      vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ 2 fins: 1 unit, switch well below the driver
Nsw2_2_p         stage2       fine2_b      load2_2      vdd  pmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ as Nsw2_2_n
cload2_2         load2_2      vss          {0.35f*cscale}    $ 1 unit of 0.35 fF
rleak2_2         load2_2      vss          {1g*rscale}
c_load2_2        load2_2      vss          {0.15f*cscale*wscale}
Nsw2_3_n         stage3       fine2        load2_3      vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ 2 fins: 1 unit, switch well below the driver
Nsw2_3_p         stage3       fine2_b      load2_3      vdd  pmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ as Nsw2_3_n
cload2_3         load2_3      vss          {0.35f*cscale}    $ 1 unit of 0.35 fF
rleak2_3         load2_3      vss          {1g*rscale}
c_load2_3        load2_3      vss          {0.15f*cscale*wscale}
Nsw2_4_n         stage4       fine2        load2_4      vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ 2 fins: 1 unit, switch well below the driver
Nsw2_4_p         stage4       fine2_b      load2_4      vdd  pmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ as Nsw2_4_n
cload2_4         load2_4      vss          {0.35f*cscale}    $ 1 unit of 0.35 fF
rleak2_4         load2_4      vss          {1g*rscale}
c_load2_4        load2_4      vss          {0.15f*cscale*wscale}
Nsw1_2_n         stage2       fine1        load1_2      vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ 2 fins: 1 unit, switch well below the driver
Nsw1_2_p         stage2       fine1_b      load1_2      vdd  pmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ as Nsw1_2_n
cload1_2         load1_2      vss          {0.35f*cscale}    $ 1 unit of 0.35 fF
rleak1_2         load1_2      vss          {1g*rscale}
c_load1_2        load1_2      vss          {0.15f*cscale*wscale}
Nsw1_3_n         stage3       fine1        load1_3      vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ 2 fins: 1 unit, switch well below the driver
Nsw1_3_p         stage3       fine1_b      load1_3      vdd  pmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ as Nsw1_3_n
cload1_3         load1_3      vss          {0.35f*cscale}    $ 1 unit of 0.35 fF
rleak1_3         load1_3      vss          {1g*rscale}
c_load1_3        load1_3      vss          {0.15f*cscale*wscale}
Nsw0_3_n         stage3       fine0        load0_3      vss  nmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ 2 fins: 1 unit, switch well below the driver
Nsw0_3_p         stage3       fine0_b      load0_3      vdd  pmos_lvt  l=20n nfin=2   asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07        $ as Nsw0_3_n
cload0_3         load0_3      vss          {0.35f*cscale}    $ 1 unit of 0.35 fF
rleak0_3         load0_3      vss          {1g*rscale}
c_load0_3        load0_3      vss          {0.15f*cscale*wscale}

.ends fine_delay
