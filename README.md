# hairline-eq

hairline-eq is a receiver lane for 12.5 Gb/s NRZ backplane links on line-card
switch ASICs, designed at transistor level on the ASAP7 predictive FinFET kit at
0.7 V. It terminates the line on chip, equalises it with a four-tap analog FIR
filter whose taps are spaced by tunable active delay lines (20 to 40 ps), decides
even and odd bits in two half-rate StrongARM slicers, and widens them in a CMOS
1:8 demultiplexer to a word at 1.5625 GHz, which the logic widens to 16 bits at
781.25 MHz. A monitor slicer with its own phase and threshold lets the logic
calibrate the slicers, scan the eye and train the taps by sign-sign LMS. The
logic is trained bit by bit on a C++ link model built from block simulations at
each corner, and the transistor lane then runs with the codes that it found.

```
             off-chip AC   rx_term
 TX ── channel ──||──► pads ─┬───────────────────────────► VTGA0 ─┐
                             └─► DL1 ─┬──────────────────► VTGA1 ─┤
                                      └─► DL2 ─┬─────────► VTGA2 ─┤  sum_load
                                               └─► DL3 ──► VTGA3 ─┴──┬───────────────┐
                                                                     │               │
              clk_d0, clk_d180 ─► clk_rx ──────────────► data slicers x2     monitor slicer ◄─ monitor_clk ◄─ fine_delay ◄─ phase_mux ◄─ 8 phases
                                                                     │               │
                                                                demux 1:8            │ mon_bit
                                                                     │ q[7:0], clk_word (1.5625 GHz)
                                                                     ▼               ▼
                                   logic: 8:16, calibration, spacing search, LMS, eye scan, PRBS7 check, registers
                                                                     │
                                              16-bit word at 781.25 MHz, codes back to every block
```

## Results

The table gives each row of the specification with the corners that it is
held at, the span of its figure over those corners, and the worst corner. Every
figure comes from the sign-off run of commit 94369b2 (`make test` in a fresh
clone, 2,219 s on 8 cores), where every bench but the offset bench printed the
same figures as in that of 15d09b9, and says whether it is from the schematic
(transistors in ngspice) or the link model. The datasheet gives the figures at
each corner (section 7), the cost of the run (section 7.9) and the crossings of
the specification's ranges (section 8).

| row | limit | corners | span | worst | source | status |
|---|---|---|---|---|---|---|
| PRBS7 errors, whole lane on trained codes, long channel | 0, 127 bits or more | all four | 0 of 136 at each | | schematic, lane bench | met |
| eye height at the data-slicer input | 40 mV | ss_hot, ss_cold | 50.8 to 67.5 mV | ss_hot | schematic, lane bench | met |
| eye width at the data-slicer input | 0.30 UI | ss_hot, ss_cold | 0.85 to 0.91 UI | ss_hot | schematic, lane bench | met |
| energy per bit, four taps, clock buffers and monitor path included | 2.2 pJ/bit (1.5 stretch) | tt | 0.43 pJ/bit | | schematic, lane bench | met |
| model against transistors, eye height / width | 20 % | all four | 0.44 to 6.55 % / 0.35 to 3.99 % | ss_hot / ff_cold | model and schematic, lane bench | met |
| tap delay, shortest / longest | 20 ps / 40 ps | all four | 7.1 to 10.1 ps / 43.4 to 68.4 ps | ss_hot / ff_cold | schematic, delay bench | met |
| tap weight, positive / negative | ±0.75 | all four | +0.95 to +0.99 / -0.95 to -0.99 | ss_cold | schematic, vtga bench | met |
| weight steps against code, largest step error | 0 steps, 0.5 LSB (project row) | all four | 0, 0.03 to 0.10 LSB | ss_hot | schematic, vtga bench | met |
| compression at ±300 mV | 1 dB | all four | 1.57 to 3.13 dB | ss_hot | schematic, vtga bench | out of reach, pending |
| slicer offset after the trim sequence, seeds 1 to 4 of 32, 15 mV threshold mismatch | 8 mV | all four | 2.78 to 13.3 mV | ss_cold | schematic, offset bench | met at tt and ss_hot, not met, pending |
| slicer offset after trim, wires doubled | 8 mV | ss_hot, ss_cold | 4.01 to 14.1 mV | ss_cold | schematic, offset bench | not met, pending |
| slicer offset before trim (estimate) | reported | all four | 176.2 to 236.5 mV | | schematic, offset bench | reported |
| offset replay against a whole-FFE run of its worst seed (project row) | 0.5 mV | all four | 0.06 to 1.09 mV, ff_cold not measured | tt | schematic, offset bench | not met, pending |
| monitor kickback into the data slicers, every phase code (project row) | 2 mV | all four | 0.30 to 0.53 mV | ff_cold | schematic, kickback bench | met |
| data-slicer trim step (project rows) | 2.0 to 4.0 mV | all four | 3.20 to 3.88 mV | ss_cold / ff_cold | schematic, trim bench | met |
| delay-line gain with mismatch, 32 seeds (project rows) | 0.9 to 1.05 | all four | 0.0001 to 15.6 | ss_cold | schematic, loops bench | not met, pending |
| weight step error and full scale with mismatch, 32 seeds (project rows) | 0.5 LSB, 0.75 | all four | 2.15 to 8.05 LSB, 0.115 to 0.336 | ff_cold | schematic, loops bench | not met, pending |
| summing common mode with mismatch, both tap modes, 32 seeds (project rows) | 0.50 to 0.60 V | all four | 0.428 to 0.701 V | ss_cold / ff_cold | schematic, loops bench | not met, pending |
| monitor fine delay range / largest step / slips | 20 ps / 5 ps / 0 | all four | 25.4 to 51.8 ps / 2.0 to 4.4 ps / 0 | ff_cold / ss_hot | schematic, monitor bench | met |
| two-tap FFE current over four-tap | 0.55 | tt | 0.47 | | schematic, ffe bench | met |
| FFE eye with wires doubled, height / width | 40 mV / 0.30 UI | ss_hot, ss_cold | 45.2 to 65.7 mV / 0.85 to 0.86 UI | ss_hot | schematic, ffe bench | met |
| PRBS7 errors after training, long channel | 0, 10^6 bits or more | all four | 0 of 1,000,096 at each | | logic on the model, model bench | met |
| horizontal margin at 1e-12, 2 mV rms noise, 0.01 UI rms jitter (estimate) | 0.2 UI (stretch) | all four | 0.53 to 0.68 UI | ss_hot | model, model bench | met |
| trained eye over the best eye on the code grid | 0.8 (project row) | all four | 0.936 to 1.000 | ff_cold | model, model bench | met |
| best grid eye at the chosen spacing over the best at any spacing | 0.9 (project row) | all four | 1.000 at each | | model, model bench | met |
| logic bench failures | 0 | tt | 2 of 14 cases | | logic on the model, logic bench | not met, pending |
| calibration failure flagged, reset unknowns | 1, 0 | tt | 1, 0 | | logic bench, Icarus | met |
| two-tap run on the short channel, flow of the logic | | | not built | | | pending |

The rows and parts not yet met or built are listed in `signoff/pending`, each
with its best figure and the design failures that record its attempts.

## Commands

Two commands cover normal use, from a fresh clone:

| command | what it does |
|---|---|
| `make lane` | builds the C++ model and the Verilated logic, characterises the blocks at the typical corner, trains the logic on the link model and runs the whole lane on transistors with the codes that it found (`signoff sim signoff/hairline.toml lane --corner tt`) |
| `make test` | builds, runs the C++ unit tests and the logic's lint and synthesis check, then `signoff run signoff/hairline.toml` whole, prints `signoff/pending` and fails on SIGNOFF FAIL |

CI (`.ci/run`) installs the packages that the build uses and runs `make test`.
The sign-off run takes the offset bench's first four seeds; the whole 32-seed
sweep costs about half an hour of CPU a corner and is run with
`make offset-sweep CORNER=tt` (each corner in turn). Datasheet section 7.5
gives the figures of both and names their runs.

## Tools

The project needs ngspice 45 with the ASAP7 BSIM-CMG model, CMake, a C++17
compiler, Eigen 3, Boost (header-only Boost.Test), Verilator 5 for the logic in
the link model, Icarus Verilog for the logic's reset test and, through ngspice's d_cosim, the kickback bench's phase stepper, Yosys with read_slang
for its synthesis check, and the sign-off command `signoff`. The plot
generators (`make plots`) run under Debian's Python with python3-matplotlib.
The lane-eye, training and bathtub plots in `doc/plots` were made from the tt
run folders of the sign-off run of commit 15d09b9 (`make plots` with
`LANE_RUN` and `MODEL_RUN` set to them).
`signoff` is the project's sign-off: only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, which lists every limit not yet met and every block, bench
and fault not yet built, each with its reason.

## Transmitter amplitude

The specification's 600 mVppd is read as the swing into a matched 100 Ω load:
the bench transmitter is a Thevenin source of 1.2 Vppd differential behind
2 × 50 Ω, with 20 ps edges and a 200 fF pad on each side.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one leaf block a file, and the levels `ffe.sp` and `lane.sp` |
| `benches/` | bench scripts, the per-corner characterisation and their deck writers |
| `model/` | C++ channel, link model, the benches around the Verilated logic, and measurement code with their tests |
| `rtl/`, `tb/` | training logic in SystemVerilog, its Icarus reset test, a behavioural smoke bench and the kickback bench's stepper |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tools/` | plot generators and the generator of the offset bench's trained-code table |
| `tests/` | `cases/` (inputs written here), `fixtures/`, `faults/` |
| `doc/` | datasheet, design review table, design failures, plots |
