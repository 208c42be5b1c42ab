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
plots: model
	python3 tools/plot_channel.py $(MODEL) doc/plots

clean:
	rm -rf $(BUILD)
