# Test cases

These inputs are written by the project for the measurement tests under model/measure/tests. Raw files are ngspice 45 output, and they end in .rawfile rather than .raw because the repository ignores *.raw. Each generated file is listed below with the command that makes it, run in this folder.

| file | generator |
|---|---|
| prbs7_160.bits | `hl_measure prbs7 --count 160 > prbs7_160.bits` (seed 0x7f) |
| rc_step_binary.rawfile, rc_step_ascii.rawfile | `ngspice -b rc_step.sp` |
| demux_words.rawfile, demux_words_no_q5.rawfile | `ngspice -b demux_words.sp` |
| eye_nrz.rawfile | `ngspice -b eye_nrz.sp` |

The PWL lists in demux_words.sp and eye_nrz.sp spell out prbs7_160.bits in the way that each deck's header describes, together with the expected results.

The damaged copies below are byte edits of the two rc_step files, and each must make the reader fail.

| file | damage |
|---|---|
| rc_step_truncated.rawfile | first 3000 bytes of rc_step_binary.rawfile, cut inside the data |
| rc_step_header_cut.rawfile | first 150 bytes of rc_step_binary.rawfile, cut inside the header |
| rc_step_ascii_truncated.rawfile | first 8000 bytes of rc_step_ascii.rawfile |
| rc_step_bad_header.rawfile | rc_step_binary.rawfile with `No. Points: 1l4` |
| rc_step_extra_points.rawfile | rc_step_binary.rawfile stating 100 of its 114 points |
| rc_step_missing_points.rawfile | rc_step_ascii.rawfile stating 120 points where it holds 114 |
| rc_step_nan.rawfile | rc_step_binary.rawfile with v(out) of point 40 set to NaN |
| rc_step_bad_number.rawfile | rc_step_ascii.rawfile with v(in) of point 50 written as `7.O00000000000001e-01` |

Another ngspice release can place its time points differently, so a regenerated raw file may change the point count that the reader tests state.
