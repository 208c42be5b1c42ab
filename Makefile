# ============================================================================
# Makefile  build, lane run and tests of hairline-eq
# ============================================================================

BUILD   := build
MODEL   := $(BUILD)/model
CONFIG  := signoff/hairline.toml
JOBS    ?= $(shell nproc)

.PHONY: all model unit lane signoff test plots clean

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

test: unit signoff

# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
# Channel loss from the model. The lane eye plot is drawn from a lane run's
# folder (make lane first).
LANE_RUN := build/signoff/hairline.sim.lane/spec/lane/tt

plots: model
	$(MODEL)/channel/hl_channel response long $(BUILD)/long.csv
	$(MODEL)/channel/hl_channel response short $(BUILD)/short.csv
	python3 tools/plot_channel.py $(BUILD)/long.csv $(BUILD)/short.csv doc/plots/channel_loss.png
	$(MODEL)/link/hl_link fold --raw $(LANE_RUN)/lane.raw --pos "v(xlane.sum_p)" --neg "v(xlane.sum_n)" \
	  --ui 80e-12 --centre-ps $$(awk '$$1 == "eye_centre_ps" { print $$3 }' $(LANE_RUN)/eye.out) \
	  --from 5.3e-9 --to 20.6e-9 --out $(BUILD)/lane_eye.csv
	python3 tools/plot_eye.py $(BUILD)/lane_eye.csv "Data-slicer input, whole lane, tt (schematic)" doc/plots/lane_eye_tt.png

clean:
	rm -rf $(BUILD)
