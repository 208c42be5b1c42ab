* ============================================================================
* clk_rx.sp  bench clock receiver and slicer clock buffer
* ============================================================================

.subckt clk_rx clk_in clk_out vdd vss

* ----------------------------------------------------------------------------
* Receiver and driver
* ----------------------------------------------------------------------------
Nrx_n     clk_mid  clk_in   vss      vss      nmos_lvt  l=20n nfin=3          $ 3 fins: 0.3 fF on the 50 ohm bench line
+ asej=2.187e-15 adej=2.187e-15 psej=2.16e-07 pdej=2.16e-07
Nrx_p     clk_mid  clk_in   vdd      vdd      pmos_lvt  l=20n nfin=4          $ 4 fins: balances Nrx_n
+ asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Ndrv_n    clk_out  clk_mid  vss      vss      nmos_lvt  l=20n nfin=8          $ 8 fins: slicer and demux clock pins with 3 fF spare
+ asej=5.832e-15 adej=5.832e-15 psej=4.86e-07 pdej=4.86e-07
Ndrv_p    clk_out  clk_mid  vdd      vdd      pmos_lvt  l=20n nfin=10         $ 10 fins: balances Ndrv_n
+ asej=7.29e-15 adej=7.29e-15 psej=5.94e-07 pdej=5.94e-07

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_mid    clk_mid  vss      {0.15f*cscale*wscale}
Cw_out    clk_out  vss      {0.15f*cscale*wscale}
.ends clk_rx
