SHELL := /bin/bash
PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all layout test signoff clean

all: layout

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

layout:
	$(PYTHON) -m fesmixcells.build

test: $(VENV)/installed
	$(PY) -m pytest -q

# the ring-only cell has no device for netgen, so the ring check stands in for its lvs
# signoff is silent while a step's benches run, so a count of measured runs is printed every 30 s
signoff: $(VENV)/installed layout
	@status=0; rm -rf build/verdicts; mkdir -p build/verdicts; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > >(tee build/verdicts/$$name.out) 2>&1 & run=$$!; \
	  while kill -0 $$run 2>/dev/null; do \
	    for second in $$(seq 30); do kill -0 $$run 2>/dev/null && sleep 1; done; \
	    kill -0 $$run 2>/dev/null && echo "  ... $$name: $$(find build/signoff/$$name -name post.log 2>/dev/null | wc -l) bench runs measured"; \
	  done; \
	  wait $$run || status=1; \
	done; \
	checks=""; \
	$(PY) -m fesmixcells.geometry_check build/gds/ring_ptap.gds --cell ring_ptap --net VSS || checks="$$checks ring_ptap"; \
	for cell in pair quad mirror_nfet rf_replica lo_replica trim_nfet ulpd; do $(PY) -m fesmixcells.geometry_check build/gds/$$cell.gds --cell $$cell --net VSS --devices || checks="$$checks $$cell"; done; \
	for cell in bleed mirror_pfet bias trim_pfet; do $(PY) -m fesmixcells.geometry_check build/gds/$$cell.gds --cell $$cell --net VDD --devices || checks="$$checks $$cell"; done; \
	$(PY) -m fesmixcells.geometry_check build/gds/unit_array.gds --cell unit_array --net VDD --devices --dummy-ring || checks="$$checks unit_array"; \
	$(PY) -m fesmixcells.degeneration_check build/gds/degeneration.gds --cell degeneration || checks="$$checks degeneration"; \
	echo; echo "open items (signoff/pending):"; grep -v '^#' signoff/pending; \
	echo; echo "verdicts:"; \
	if [ -n "$$checks" ]; then echo "geometry check FAIL:$$checks"; status=1; else echo "geometry check PASS: ring_ptap pair quad mirror_nfet rf_replica lo_replica trim_nfet ulpd bleed mirror_pfet bias trim_pfet unit_array degeneration"; fi; \
	for config in $(CONFIGS); do tail -n 1 build/verdicts/$$(basename $$config .toml).out; done; \
	exit $$status

clean:
	rm -rf build
