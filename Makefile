# daprsa: set-up, the main job (make convert) and the tests (make test)

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup rtl model convert unit rtl-test signoff signoff-runs test clean crossings plots inl-chain

setup:
	bash scripts/setup.sh

rtl: setup
	$(MAKE) -C rtl cosim

# the real-number model's tester, build/model/Vtester (Verilator)
model: setup
	$(MAKE) -C model

convert: rtl layout
	mkdir -p build
	signoff sim signoff/daprsa.toml convert --corner tt | tee build/convert_tt.txt
	@$(PYTHON) scripts/show_convert.py build/convert_tt.txt

# the same conversion with 256 samples at typical, outside CI (doc/convert_long.md)
.PHONY: convert-long
convert-long: rtl layout
	mkdir -p build
	signoff sim benches/convert_long.toml convert_long --corner tt --at nsamp=256 \
	  --out build/convert_long | tee build/convert_long.txt
	@$(PYTHON) scripts/show_convert.py build/convert_long.txt "convert_long tt nsamp=256.0"

unit: setup
	$(PYTHON) -m pytest -q tests

rtl-test: setup
	$(MAKE) -C rtl test cosim-smoke reset-test

signoff: rtl layout model
	@$(MAKE) --no-print-directory signoff-runs

# each configuration a target, so that the drawn blocks' short runs go
# beside the macro's
signoff-runs: $(patsubst signoff/%.toml,signoff-run-%,$(CONFIGS))

signoff-run-%:
	@echo "== signoff run signoff/$*.toml"; signoff run signoff/$*.toml

# the builds first, then the short tests beside signoff's runs (each
# target's output is printed whole when it ends)
test: rtl layout model
	@$(MAKE) --no-print-directory -j5 -Otarget unit rtl-test signoff-runs
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build

# one block bench at one corner: make block BENCH=tac_tran CORNER=ss_cold
BENCH  ?= tac_tran
CORNER ?= tt
block: setup
	signoff sim benches/blocks/blocks.toml $(BENCH) --corner $(CORNER)

# the drawn blocks' GDS in build/layout, from the Magic scripts in layout/
MAGIC_RC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout
layout:
	mkdir -p build/layout
	@set -e; for cell in buffer tac; do \
	  rm -f build/layout/$$cell.gds; \
	  magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/$$cell.tcl </dev/null >build/layout/$$cell.log 2>&1; \
	  test -s build/layout/$$cell.gds || { tail -20 build/layout/$$cell.log; exit 1; }; \
	  echo "wrote build/layout/$$cell.gds"; \
	done

# the edge numerics' convergence table, doc/convergence.md (outside CI)
.PHONY: convergence
convergence: setup
	mkdir -p build
	signoff sim benches/convergence.toml convergence --corner tt --out build/convergence | tee build/convergence.txt
	$(PYTHON) scripts/convergence_table.py build/convergence/spec/convergence/tt/command.log "commit $$(git rev-parse --short HEAD)" > build/convergence.md
	mv build/convergence.md doc/convergence.md

# corner crossings of each block's shortest bench, outside CI: the figures
# go into doc/crossings.md. One folder a bench, so a subset can be rerun:
# make crossings CROSS_BENCHES="osc buffer_ac"
CROSS_BENCHES ?= bias_dc tac_tran buffer_tran vcdl_edges osc buffer_ac droop
CROSS_JOBS    ?= 2
crossings: setup
	mkdir -p build/crossings
	@for b in $(CROSS_BENCHES); do \
	  echo "== crossings $$b"; \
	  signoff sim benches/crossings.toml $$b --out build/crossings/$$b -j $(CROSS_JOBS) \
	    > build/crossings/$$b.log 2>&1; echo $$? > build/crossings/$$b.rc; \
	  tail -n 3 build/crossings/$$b.log; \
	done
	$(PYTHON) scripts/crossings.py

# the model bench with the chain read at the 17 INL intervals and the
# chain's own INL, outside CI: make inl-chain CORNER=ss_cold
inl-chain: rtl layout model
	mkdir -p build
	DAPRSA_INL_CHAIN=1 signoff sim signoff/daprsa.toml model --corner $(CORNER) \
	  --out build/inl_chain_$(CORNER) | tee build/inl_chain_$(CORNER).txt

# the line pair at equal control over 10 fixed mismatch seeds (pair_sigma)
pair: setup
	signoff sim benches/blocks/blocks.toml pair --corner tt --samples 10 --out build/pair

# the datasheet's plots, doc/*.png, from the runs named in doc/datasheet.md
RUNS ?= build/signoff/daprsa/spec
plots:
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	$(PYTHON) scripts/plots.py $(RUNS)
