* one VTGA at the FFE's port voltages, every weight code
* ============================================================================
* loops_vtga.sp  transconductance of one VTGA against code
* ============================================================================
.include @HEADER@
.include @CELLS@
.include @PORTS@
.options num_threads=1 rshunt=1e10
.param dvt_sigma=@SIGMA@

* ----------------------------------------------------------------------------
* Ports
* ----------------------------------------------------------------------------
* Every port is held at its voltage in the whole FFE at weight 0. The inputs
* and the bias pins carry no current that depends on the code, so the
* points differ from the whole FFE only by the small move of the summing
* node, whose load is common to every tap and cancels in the weights.
Vdd      vdd      0         {vdd}

Vin_p    in_p     0         dc {tap@TAP@_p} ac 0.5
Vin_n    in_n     0         dc {tap@TAP@_n} ac 0.5 180
Vbias    bias     0         {ib_vtga@TAP@}
Vout_p   out_p    0         {sum_p}
Vout_n   out_n    0         {sum_n}
xvtga@TAP@   in_p in_n out_p out_n w4 w3 w2 w1 w0 vdd bias vdd 0 vtga_xvtga@TAP@

* ----------------------------------------------------------------------------
* Weight code
* ----------------------------------------------------------------------------
* One source carries the code as sign * 16 + magnitude, and the bits are
* decoded from it, so a code is set by one alter line.
Vcode    code     0         0
Bw4      w4       0         V = {vdd} * floor(v(code) / 16 + 0.01)
Bw3      w3       0         V = {vdd} * (floor(v(code) / 8 + 0.01) - 2 * floor(v(code) / 16 + 0.01))
Bw2      w2       0         V = {vdd} * (floor(v(code) / 4 + 0.01) - 2 * floor(v(code) / 8 + 0.01))
Bw1      w1       0         V = {vdd} * (floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01))
Bw0      w0       0         V = {vdd} * (floor(v(code) + 0.01) - 2 * floor(v(code) / 2 + 0.01))

* ----------------------------------------------------------------------------
* Points
* ----------------------------------------------------------------------------
* Transconductance from the input differential to the output differential
* current at 100 MHz, positive for a positive weight.
* Newton from the previous code never converges, because the source nodes of
* a cell whose tails turn off are left to leakage, and a direct attempt ahead
* of gmin stepping costs some 100 iterations and a start that doubles the
* stepping after it. So every point goes straight to gmin stepping, once,
* inside the AC analysis.
.options noopiter
.control
foreach code @CODES@
  alter vcode dc = $code
  ac lin 1 100meg 100meg
  let g = real(i(vout_p) - i(vout_n))
  echo weight @TAP@ $code $&g
  destroy all
end
echo codes complete
.endc
.end
