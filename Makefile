# PLL build and checks

PYTHON ?= python3
CONFIG := signoff/pll.toml
CORNER ?= tt
RTL := $(sort $(wildcard rtl/*.sv))

.PHONY: setup test lint reset loop ring bench signoff plots clean

setup:
	bash scripts/setup.sh

test:
	$(PYTHON) -m pytest tests -q

lint:
	verilator --lint-only -Wall --top-module pll_ctrl $(RTL)
	mkdir -p build/lint
	yosys -q -l build/lint/yosys.log -p "read_slang -Wextra -Wconversion $(RTL) --top pll_ctrl; hierarchy -check -top pll_ctrl; proc; opt; check -assert"
	! grep -i -E "warning:|[1-9][0-9]* warnings|latch inferred" build/lint/yosys.log

reset:
	$(PYTHON) benches/logic/reset.py build/reset

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

ring:
	signoff sim $(CONFIG) ring --corner $(CORNER)

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

plots:
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
