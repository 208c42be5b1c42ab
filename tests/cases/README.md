# Test cases

This folder holds the committed inputs of the measurement tests under model/measure/tests, which are three ngspice decks and one bit list, and the synthetic characterisation folder of the link-model tests (section 4). Raw files are never committed. The test measure.cases writes them at test time into measure/cases in the build tree, and every test that reads a raw file requires it as a CTest fixture (measure_cases).

## 1. Committed files

The committed files are listed below.

| file | content |
|---|---|
| prbs7_160.bits | first 160 bits of PRBS7 (seed 0x7f), made with `hl_measure prbs7 --count 160 > prbs7_160.bits` |
| rc_step.sp | RC step and a resistive supply load |
| demux_words.sp | demultiplexer outputs q0 to q7 and clk_word |
| eye_nrz.sp | differential NRZ with one post-cursor |

The PWL lists in demux_words.sp and eye_nrz.sp spell out prbs7_160.bits in the way that each deck's header describes, together with the expected results.

## 2. Simulated raw files

measure.cases empties its folder and runs `ngspice -b deck.sp` there for each deck, with one thread. Each deck writes its own raw files with write commands in its control section. SPICE_USERINIT_DIR points at a folder holding a blank .spiceinit, because ngspice falls back to the .spiceinit in the working folder or in HOME when that folder has none.

The simulated files are listed below.

| file | deck | vectors and format |
|---|---|---|
| rc_step_binary.rawfile | rc_step.sp | all, binary |
| rc_step_ascii.rawfile | rc_step.sp | all, ASCII |
| demux_words.rawfile | demux_words.sp | v(q0) to v(q7) and v(clk_word), binary |
| demux_words_no_q5.rawfile | demux_words.sp | as demux_words.rawfile without v(q5) |
| eye_nrz.rawfile | eye_nrz.sp | all, binary |

measure.cases fails if ngspice is not on PATH, exits with a non-zero status or leaves out a file, and the tests that need the files then fail with it. The Date line changes from run to run and no test reads it. The reader tests state the point counts of ngspice 45. Another release can place its time points differently and change them.

## 3. Damaged copies

After the simulation, measure.cases runs make_damaged_cases (model/measure/tests/make_damaged_cases.cpp), which writes byte edits of the two rc_step files. Each copy must make the reader fail. The program stops with an error when a cut or an edit does not land where it expects, so a changed ngspice output cannot give a copy that is not damaged.

The damaged copies are listed below.

| file | damage |
|---|---|
| rc_step_truncated.rawfile | first 3000 bytes of rc_step_binary.rawfile, cut inside the data |
| rc_step_header_cut.rawfile | first 150 bytes of rc_step_binary.rawfile, cut inside the header |
| rc_step_ascii_truncated.rawfile | first 8000 bytes of rc_step_ascii.rawfile |
| rc_step_bad_header.rawfile | rc_step_binary.rawfile with `No. Points: 1l4` |
| rc_step_extra_points.rawfile | rc_step_binary.rawfile stating 100 of its 114 points |
| rc_step_missing_points.rawfile | rc_step_ascii.rawfile stating 120 points where it holds 114 |
| rc_step_nan.rawfile | rc_step_binary.rawfile with v(out) of point 40 set to a quiet NaN |
| rc_step_bad_number.rawfile | rc_step_ascii.rawfile with v(in) of point 50 written as `7.O00000000000001e-01` |

## 4. Synthetic characterisation folder

char_synthetic holds a synthetic characterisation folder for the link-model tests under model/link/tests and model/train/tests. It was not simulated. Its text files were typed in, and the tap responses are written at test time by the test link.char_case (model/link/tests/make_char_case.cpp) into link/char_synthetic in the build tree, which every test that reads the folder requires as a CTest fixture (char_case).

The committed files are listed below.

| file | content |
|---|---|
| params.txt | UI of 80 ps, pulse at 200 ps and a quarter of full amplitude, round-number LSBs, spacings 6, 22, 38, 54 and 63 |
| spacing.txt | 19.5 to 41.0 ps over the five spacing codes |
| weights.txt | 0.36 (c / 15) (1 - 0.08 (1 - \|c\| / 15)) for every tap and code c |
| monitor.txt | 20 ph + 32 + 2.8 fine + 0.04 fine² ps, plus a fixed error of -0.7 to 0.9 ps for each phase |

Each tap response is the direct bench path of the channel code (50 Ω source, 200 fF pads, coupling capacitor, no line) driven by the 1-UI pulse, passed through two 15 GHz poles, delayed by 12 ps plus k times the spacing's delay and scaled by 0.36, 0.34, 0.33 and 0.32 for taps 0 to 3, which puts the cursor through the long channel near that of the schematic FFE at tt. The summing node carries a static 3 mV that the reader must take off. The raw files are ASCII on a 2 ps grid and end 1.5 ns after the pulse.

## 5. Netlist check

garbled_passives.sp holds four well-formed resistor and capacitor lines (one of them continued on a `+` line) and three malformed ones: a name run into its first node, a missing value and a value in place of a node. The test netlist.garbled requires hl_netlist_check (model/netlist) to reject exactly those three lines, and netlist.blocks runs the same check on every file in spice/.
