rc step and resistive supply load for the raw-file tests
* ============================================================================
* rc_step.sp  binary and ASCII raw files for reader and energy tests
* ============================================================================
* The supply draws exactly 0.7 mA, so i(vdd) reads -0.7 mA.

vin   in  0 pwl(0 0 100p 0 200p 0.7)
r1    in  out 1k
c1    out 0   100f

vdd   vdd 0   0.7
rload vdd 0   1k

.options num_threads=1
.tran 10p 1n

.control
run
set filetype=binary
write rc_step_binary.rawfile
set filetype=ascii
write rc_step_ascii.rawfile
.endc

.end
