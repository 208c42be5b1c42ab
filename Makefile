# ============================================================================
# Makefile  build, lane run and tests of hairline-eq
# ============================================================================

BUILD   := build
MODEL   := $(BUILD)/model
CONFIG  := signoff/hairline.toml
JOBS    ?= $(shell nproc)

.PHONY: all model unit lane model-tt offset-sweep signoff test plots clean rtl-lint rtl-reset rtl-smoke

all: model

# ----------------------------------------------------------------------------
# C++ link model, channel and measurements
# ----------------------------------------------------------------------------
model:
	cmake -S model -B $(MODEL) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(MODEL) -j $(JOBS)

unit: model
	ctest --test-dir $(MODEL) --output-on-failure -j $(JOBS)

# ----------------------------------------------------------------------------
# Lane at the typical corner
# ----------------------------------------------------------------------------
lane: model
	signoff sim $(CONFIG) lane --corner tt

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------
signoff: model
	@echo "---- signoff/pending"
	@cat signoff/pending
	signoff run $(CONFIG) 2>&1 | tee $(BUILD)/signoff.log
	@tail -n 1 $(BUILD)/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

test: unit rtl-lint signoff

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------
# rtl-lint holds the sources to verilator -Wall and to a Yosys synthesis that
# fails on any latch or flop without reset. rtl-reset is the Icarus reset test.
# rtl-smoke trains the logic on the behavioural lane in tb/smoke_tb.sv.
RTL := rtl/hl_reset_sync.sv rtl/hl_word_capture.sv rtl/hl_measure.sv \
       rtl/hl_sequencer.sv rtl/hl_prbs_checker.sv rtl/hl_regs.sv rtl/hl_logic.sv
RTL_BUILD := $(BUILD)/rtl
SMOKE_CASES ?= nominal twotap skip restart scan fulloffset calfail stuck weak timeout

rtl-lint:
	verilator --lint-only -Wall --top-module hl_logic $(RTL)
	mkdir -p $(RTL_BUILD)
	yosys -q -l $(RTL_BUILD)/check.log -p "read_slang $(RTL) --top hl_logic; script rtl/check.ys"
	@echo "rtl-lint: verilator and yosys clean"

rtl-reset:
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -o $(RTL_BUILD)/reset_test.vvp $(RTL) tb/reset_test.sv
	vvp -n $(RTL_BUILD)/reset_test.vvp > $(RTL_BUILD)/reset_test.log || { cat $(RTL_BUILD)/reset_test.log; exit 1; }
	@cat $(RTL_BUILD)/reset_test.log
	@grep -q '^reset_unknown_outputs = 0$$' $(RTL_BUILD)/reset_test.log

rtl-smoke:
	mkdir -p $(RTL_BUILD)
	verilator --binary --timing -O2 -Wno-fatal -Wno-lint -Wno-style --top-module smoke_tb \
	  -Mdir $(RTL_BUILD)/smoke -o smoke_tb $(RTL) tb/smoke_tb.sv > $(RTL_BUILD)/smoke_build.log
	for name in $(SMOKE_CASES); do \
	  $(RTL_BUILD)/smoke/smoke_tb +case=$$name > $(RTL_BUILD)/smoke_$$name.log || exit 1; \
	  grep '^smoke_result' $(RTL_BUILD)/smoke_$$name.log; \
	done

# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
# Channel loss comes from the model. The lane eye is drawn from a lane run's
# folder (make lane first), and the training trace and bathtub from a model
# bench run's folder (make model-tt first). The generators run under Debian's
# Python, for which python3-matplotlib is installed.
PLOT_PYTHON := /usr/bin/python3
LANE_RUN    := build/signoff/hairline.sim.lane/spec/lane/tt
MODEL_RUN   := build/signoff/hairline.sim.model/spec/model/tt

model-tt: model
	signoff sim $(CONFIG) model --corner tt

# The offset bench takes four of its 32 seeds in the sign-off run. The whole
# sweep is run here, one corner at a time (make offset-sweep CORNER=ss_cold).
CORNER ?= tt
offset-sweep:
	OFFSET_SEEDS=32 signoff sim $(CONFIG) offset --corner $(CORNER) --out $(BUILD)/offset-sweep-$(CORNER)

plots: model
	$(MODEL)/channel/hl_channel response long $(BUILD)/long.csv
	$(MODEL)/channel/hl_channel response short $(BUILD)/short.csv
	$(PLOT_PYTHON) tools/plot_channel.py $(BUILD)/long.csv $(BUILD)/short.csv doc/plots/channel_loss.png
	$(MODEL)/link/hl_link fold --raw $(LANE_RUN)/lane.raw --pos "v(xlane.sum_p)" --neg "v(xlane.sum_n)" \
	  --ui 80e-12 --centre-ps $$(awk '$$1 == "eye_centre_ps" { print $$3 }' $(LANE_RUN)/eye.out) \
	  --from 5.32e-9 --to $$(awk 'END { printf "%.4e", (200 + NR * 80) * 1e-12 }' $(LANE_RUN)/lane.bits) --out $(BUILD)/lane_eye.csv
	$(PLOT_PYTHON) tools/plot_eye.py $(BUILD)/lane_eye.csv "Data-slicer input, whole lane on trained codes, tt (schematic)" doc/plots/lane_eye_tt.png
	$(PLOT_PYTHON) tools/plot_training.py $(MODEL_RUN)/training_long.csv "Training on the long channel, tt (model)" doc/plots/training_tt.png
	$(PLOT_PYTHON) tools/plot_bathtub.py $(MODEL_RUN)/bathtub_long.csv "Bathtub of the trained codes, long channel, tt (model estimate)" doc/plots/bathtub_tt.png

clean:
	rm -rf $(BUILD)
