* ============================================================================
* rx_term.sp  pads, ESD clamps and 50 ohm termination
* ============================================================================

.subckt rx_term pad_p pad_n in_p in_n ibias vdd vss

* ----------------------------------------------------------------------------
* Pads and ESD clamps
* ----------------------------------------------------------------------------
cpad_p    pad_p    vss      {200f*cscale}
cpad_n    pad_n    vss      {200f*cscale}
Nesd_np   pad_p    vss      vss      vss  nmos_rvt  l=20n nfin=256 asej=1.866e-13 adej=1.866e-13 psej=1.388e-05 pdej=1.388e-05            $ gate grounded, 6 mA at 0.6 V below vss, 9 fF
Nesd_pp   pad_p    vdd      vdd      vdd  pmos_rvt  l=20n nfin=256 asej=1.866e-13 adej=1.866e-13 psej=1.388e-05 pdej=1.388e-05            $ gate high, 5 mA at 0.6 V above vdd, 9 fF
Nesd_nn   pad_n    vss      vss      vss  nmos_rvt  l=20n nfin=256 asej=1.866e-13 adej=1.866e-13 psej=1.388e-05 pdej=1.388e-05            $ as Nesd_np
Nesd_pn   pad_n    vdd      vdd      vdd  pmos_rvt  l=20n nfin=256 asej=1.866e-13 adej=1.866e-13 psej=1.388e-05 pdej=1.388e-05            $ as Nesd_pp

* ----------------------------------------------------------------------------
* Termination and route to the FFE
* ----------------------------------------------------------------------------
rterm_p   pad_p    common   {50*rscale}
rterm_n   pad_n    common   {50*rscale}
rroute_p  pad_p    in_p     {2*rscale}         $ pad to FFE inputs
rroute_n  pad_n    in_n     {2*rscale}         $ pad to FFE inputs
cwire_p   in_p     vss      {2f*cscale*wscale}
cwire_n   in_n     vss      {2f*cscale*wscale}

* ----------------------------------------------------------------------------
* Common-mode replica
* ----------------------------------------------------------------------------
* The load resistor works against a resistor to vss as well as the mirrored
* tail, so the level is mostly a ratio of vdd and moves little with the
* resistor spread, which a fixed current through a resistor cannot hold.
Ndiode    ibias    ibias    vss      vss  nmos_lvt  l=20n nfin=20  asej=1.458e-14 adej=1.458e-14 psej=1.134e-06 pdej=1.134e-06            $ 50 uA from the bias block, 2.5 uA per fin
Ntail     common   ibias    vss      vss  nmos_lvt  l=20n nfin=4   asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07                $ 1:5 of Ndiode: 10 uA replica tail
rload     vdd      common   {5000*rscale}      $ replica load
rlower    common   vss      {29000*rscale}     $ sets 0.55 V at tt with the tail
cdecouple common   vss      {2p*cscale}        $ 13 ohm at 6.25 GHz
ccommon   common   vss      {0.15f*cscale*wscale}
cibias    ibias    vss      {0.15f*cscale*wscale}

.ends rx_term
