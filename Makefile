# PLL build and checks

PYTHON ?= python3
CONFIG := signoff/pll.toml
CORNER ?= tt

.PHONY: setup test loop ring bench signoff plots clean

setup:
	bash scripts/setup.sh

test:
	$(PYTHON) -m pytest tests -q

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
