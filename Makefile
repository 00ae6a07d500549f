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
signoff: $(VENV)/installed layout
	status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(PY) -m fesmixcells.geometry_check build/gds/ring_ptap.gds --net VSS || status=1; \
	for cell in pair quad; do $(PY) -m fesmixcells.geometry_check build/gds/$$cell.gds --net VSS --devices || status=1; done; \
	$(PY) -m fesmixcells.geometry_check build/gds/bleed.gds --net VDD --devices || status=1; \
	echo "open items (signoff/pending):"; grep -v '^#' signoff/pending; \
	exit $$status

clean:
	rm -rf build
