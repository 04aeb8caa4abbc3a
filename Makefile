PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := INVX1 TH22X1 TAP FILL1

.PHONY: all views template test pytest signoff clean

all: $(VENV)/installed
	$(PY) -m fithel.build $(CELLS)

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# copy the views just built over the committed ones
views: all
	for cell in $(CELLS); do \
	  mkdir -p cells/$$cell && cp build/cells/$$cell/$$cell.cdl build/cells/$$cell/$$cell.lef cells/$$cell/; \
	done
	cp build/lef/fithel11t.lef lef/

template: $(VENV)/installed
	$(PY) template/derive.py

pytest: $(VENV)/installed
	$(PY) -m pytest -q tests

signoff: all
	signoff run signoff/fithel.toml

test: $(VENV)/installed
	@stage() { name=$$1; shift; start=$$(date +%s); "$$@"; status=$$?; \
	  echo "stage $$name: $$(( $$(date +%s) - start )) s"; return $$status; }; \
	stage build $(MAKE) --no-print-directory all && \
	stage tests $(MAKE) --no-print-directory pytest && \
	stage signoff signoff run signoff/fithel.toml

clean:
	rm -rf build
