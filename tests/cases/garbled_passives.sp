* ============================================================================
* garbled_passives.sp  resistor and capacitor lines for the netlist check
* ============================================================================
* The first four elements are well formed and the last three must be rejected.
.subckt garbled_passives a b vdd vss
rgood       a          b          {600*rscale}  $ the comment names b c d
cgood       a          vss
+ {2f*cscale*wscale}
Rw_a        a          b          1k
cw_b        b          vss        0.15f m=2

* name run into the first node
Cw_level_clevel_cm vss {0.15f*cscale*wscale}
* no value
rnovalue    a          b          $ {600*rscale}
* value in place of a node
Cw_b        {0.15f*cscale}  b  vss
.ends garbled_passives
