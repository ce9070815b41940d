# daprsa: set-up, the main job and the tests.
#   make convert   one conversion at typical: 25 ns, 64 samples, N_Y/N_DCO
#                  against tau/T (whole macro on transistors, logic in d_cosim)
#   make test      the short tests, the logic's Icarus tests, then signoff run
#                  on every configuration in signoff/, then signoff/pending
#   make setup     what both need on a fresh machine (called by both)
# The sign-off tool `signoff` comes with the machine; only SIGNOFF PASS is
# signed off.

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup rtl convert unit rtl-test signoff test clean

setup:
	bash scripts/setup.sh

rtl: setup
	$(MAKE) -C rtl cosim

convert: rtl
	mkdir -p build
	signoff sim signoff/daprsa.toml convert --corner tt | tee build/convert_tt.txt
	@$(PYTHON) scripts/show_convert.py build/convert_tt.txt

unit: setup
	$(PYTHON) -m pytest -q tests

rtl-test: setup
	$(MAKE) -C rtl test cosim-smoke

signoff: rtl
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

test: unit rtl-test signoff
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build

# one block bench at one corner: make block BENCH=tac_tran CORNER=ss_cold
BENCH  ?= tac_tran
CORNER ?= tt
block: setup
	signoff sim benches/blocks/blocks.toml $(BENCH) --corner $(CORNER)
