# one bench at one corner: make bench BENCH=function CORNER=typical
BENCH ?= function
CORNER ?= typical
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: function bench stimulus test signoff check clean

function:
	signoff sim signoff/textor_latch.toml function --corner typical

bench:
	signoff sim signoff/textor_latch.toml $(BENCH) --corner $(CORNER)

stimulus:
	$(PYTHON) benches/pattern.py

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

check: test signoff
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
