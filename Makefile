# PLL build and checks

PYTHON ?= python3
CONFIG := signoff/pll.toml
CORNER ?= tt
RTL := $(sort $(wildcard rtl/*.sv))

.PHONY: setup test lint reset loop ring bench signoff plots clean model model-test logic layout layout-plot crossings flow flow-plot

setup:
	bash scripts/setup.sh

test: model-test
	$(PYTHON) -m pytest tests -q --ignore=tests/model

lint:
	verilator --lint-only -Wall --top-module pll_ctrl $(RTL)
	mkdir -p build/lint
	yosys -q -l build/lint/yosys.log -p "read_slang -Wextra -Wconversion $(RTL) --top pll_ctrl; hierarchy -check -top pll_ctrl; proc; opt; check -assert"
	! grep -i -E "warning:|[1-9][0-9]* warnings|latch inferred" build/lint/yosys.log

reset:
	$(PYTHON) benches/logic/reset.py build/reset

# The benches that hold the ring simulate its extraction, so they need the drawn ring. The loop
# and model benches build the loop model themselves. signoff sim prints its figures at the end,
# and scripts/sim.sh shows each run's log meanwhile.
SIM := bash scripts/sim.sh

loop: build/gds/pll_ring.gds
	$(SIM) $(CONFIG) loop --corner $(CORNER)

ring: build/gds/pll_ring.gds
	$(SIM) $(CONFIG) ring --corner $(CORNER)

bench: build/gds/pll_ring.gds
	$(SIM) $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: build/gds/pll_ring.gds
	signoff run $(CONFIG)

plots: build/model/pll_model
	$(PYTHON) scripts/plots.py

# Block benches at the crossings of the corners, outside CI
crossings: build/gds/pll_ring.gds
	$(PYTHON) scripts/crossings.py $(CROSSING_ARGS)

# Drawn ring from the kit's PCells
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/gds/pll_ring.gds

build/gds/pll_ring.gds: layout/pll_ring.py
	@mkdir -p build/gds
	klayout -zz -r layout/pll_ring.py

layout-plot: build/gds/pll_ring.gds
	klayout -zz -r scripts/layout_png.py

# Controller through the kit's stock flow, and its picture
flow:
	$(PYTHON) benches/flow.py

flow-plot:
	klayout -zz -rd picture=controller -r scripts/layout_png.py

# Loop model around the Verilated controller
MODEL_DIR := build/model
MODEL_SOURCES := $(sort $(wildcard model/*.cpp))
MODEL_HEADERS := $(wildcard model/*.hpp)
MODEL_CORE := $(addprefix model/,json.cpp params.cpp waveform.cpp loop.cpp analysis.cpp runs.cpp)
MODEL_FLAGS := -std=c++17 -O2 -Wall -Wextra

model: $(MODEL_DIR)/pll_model

$(MODEL_DIR)/pll_model: $(MODEL_SOURCES) $(MODEL_HEADERS) $(RTL)
	@mkdir -p $(MODEL_DIR)
	verilator --cc --exe --build -j 2 --x-assign unique --x-initial unique -Wno-fatal \
	    --top-module pll_ctrl --Mdir $(MODEL_DIR)/verilated -o pll_model \
	    -CFLAGS "$(MODEL_FLAGS) -I$(CURDIR)/model" -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" \
	    $(abspath $(MODEL_SOURCES)) $(RTL)
	cp $(MODEL_DIR)/verilated/pll_model $@
	@echo "model: built $@"

$(MODEL_DIR)/test_model: tests/model/test_model.cpp $(MODEL_CORE) $(MODEL_HEADERS)
	@mkdir -p $(MODEL_DIR)
	$(CXX) $(MODEL_FLAGS) -Imodel -o $@ tests/model/test_model.cpp $(MODEL_CORE)

model-test: $(MODEL_DIR)/test_model $(MODEL_DIR)/pll_model
	$(MODEL_DIR)/test_model tests/cases/params_tt.json
	$(PYTHON) -m pytest tests/model -q

logic: $(MODEL_DIR)/pll_model
	$(PYTHON) benches/logic.py

clean:
	rm -rf build
