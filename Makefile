# one bench at one corner: make bench BENCH=function CORNER=typical
BENCH ?= function
CORNER ?= typical
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := tl_sampler tl_preamp tl_strongarm tl_srlatch

.PHONY: function bench stimulus layout test signoff crossings drift mismatch logic flow loop plots check clean

function:
	signoff sim signoff/textor_latch.toml function --corner typical

bench:
	signoff sim signoff/textor_latch.toml $(BENCH) --corner $(CORNER)

stimulus:
	$(PYTHON) benches/pattern.py

# each script runs from the project root and writes build/layout/CELL.gds
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	$(MAGIC) $< </dev/null >build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "layout: $< wrote no $@"; tail -20 build/layout/$*.log; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

# crossing runs, kept out of CI
# the table is copied out of build/signoff, which the next run empties
crossings: layout
	@mkdir -p build/crossings
	@status=0; \
	signoff run -j 2 signoff/crossings/textor_latch_crossings.toml >build/crossings/run.log 2>&1 || status=1; \
	cat build/crossings/run.log; \
	cp build/signoff/textor_latch_crossings/spec/table.md build/crossings/table.md || status=1; \
	exit $$status

# offset search in both orders on the 30 samples, kept out of CI
# the figures stand in build/drift.txt and build/mismatch.txt, and the runs' rows in the logs
JOBS ?= 4

drift: layout
	@signoff sim signoff/textor_latch.toml offset --corner typical --at temp=-40,27,105 -j $(JOBS) --out build/drift >build/drift.log 2>&1; \
	$(PYTHON) benches/offset_sweep.py build/drift >build/drift.txt; status=$$?; cat build/drift.txt; exit $$status

mismatch: layout
	@signoff sim signoff/textor_latch.toml offset --corner slow,fast -j $(JOBS) --out build/mismatch >build/mismatch.log 2>&1; \
	$(PYTHON) benches/offset_sweep.py build/mismatch >build/mismatch.txt; status=$$?; cat build/mismatch.txt; exit $$status

logic:
	$(PYTHON) rtl/bench/run.py

flow:
	bash flow/run.sh

loop:
	$(PYTHON) model/textor_latch.py loop

# signoff sim of the model, noise and wake benches, written to doc/*.png
plots: layout
	$(PYTHON) doc/plots.py

check: test signoff
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
