PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := TH23X1 TH22RX1 TH33X1 TH22X1 TH12X1 INVX1 TAP FILL1
LOGIC := INVX1 TH22X1 TH23X1 TH33X1 TH12X1 TH22RX1
# the sizer's choices that the library does not draw yet, built from specs/sizes.probe.toml
PROBE := TH23X1 TH33X1 TH34X1 TH44X1
BRUTE := INVX1 TH12X1 TH22X1
CORNERS := tt ss
# cells also run at fs, 1.08 V, -40 C; those of FS_MISSES lose the reset there, and their verdicts
# are listed misses in signoff/pending rather than gates
FS_CELLS := TH22X1
FS_MISSES := TH23X1 TH33X1
VERDICTS := $(foreach cell,$(LOGIC),check.$(cell) pins.$(cell) logic.$(cell) \
  $(foreach corner,$(CORNERS),sequences.$(cell).$(corner) walks.$(cell).$(corner))) \
  $(foreach cell,$(FS_CELLS),sequences.$(cell).fs) $(foreach cell,$(BRUTE),brute.$(cell)) size

.PHONY: all library charz charz-benches views template test pytest signoff checks check pins brute size size-check \
  testbench block sequences walks logic verdicts probe clean

all: library
	$(MAKE) --no-print-directory charz
	$(MAKE) --no-print-directory checks

library: $(VENV)/installed
	$(PY) -m fithel.build $(CELLS)

# characterise the extracted cells at each corner into build/lib/, and write the Verilog models with
# their delays from the tt Liberty
charz: $(VENV)/installed
	signoff extract signoff/fithel.toml $(LOGIC)
	$(PY) -m fithel.charz $(CELLS)

charz-benches: $(VENV)/installed
	$(PY) -m fithel.charz $(LOGIC) --write-benches

# the project's own checks each write a verdict and go on; make verdicts fails on a fail or a missing one
checks:
	-$(MAKE) --no-print-directory check
	-$(MAKE) --no-print-directory pins

check: $(VENV)/installed
	$(PY) -m fithel.check $(LOGIC)

pins: $(VENV)/installed
	$(PY) -m fithel.pins $(LOGIC)

brute: $(VENV)/installed
	-$(PY) -m fithel.brute $(BRUTE)

# sweep the stack widths and write specs/sizes.toml, its report and the benches
size: $(VENV)/installed
	$(PY) -m fithel.size sweep $(if $(JOBS),--jobs $(JOBS))

# rerun the chosen widths and their neighbours against the report
size-check: $(VENV)/installed
	-$(PY) -m fithel.size check

# the block's netlist and its four-phase testbench on the cells' Verilog models
testbench: $(VENV)/installed
	$(PY) demo/gen.py --bits 4 --output build/block/adder.v
	$(PY) demo/tb/run.py --netlist build/block/adder.v --folder build/tb

# place and route, merge and fill the block
block: testbench
	sh demo/block.sh flow
	sh demo/block.sh gds
	sh demo/block.sh density

# cells outside the library: their widths and solve times are reported, and a cell that fails
# is a listed miss in signoff/pending, so the target reports the build's status and goes on
probe: $(VENV)/installed
	mkdir -p build/probe
	$(PY) -m fithel.build $(PROBE) --sizes specs/sizes.probe.toml --build build/probe > build/probe/report.txt 2>&1; \
	  echo "probe: build exit $$?" >> build/probe/report.txt
	cat build/probe/report.txt

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# copy the views just built over the committed ones
views: all
	for cell in $(CELLS); do \
	  mkdir -p cells/$$cell && cp build/cells/$$cell/$$cell.cdl build/cells/$$cell/$$cell.lef cells/$$cell/; \
	done
	for cell in $(LOGIC); do cp build/cells/$$cell/$$cell.pins.txt build/cells/$$cell/$$cell.v cells/$$cell/; done
	cp build/lef/fithel11t.lef lef/
	cp build/lib/*.lib build/lib/charz.report.md lib/

template: $(VENV)/installed
	$(PY) template/derive.py

pytest: $(VENV)/installed
	$(PY) -m pytest -q tests

# the extracted netlist is the one signoff writes
sequences:
	signoff extract signoff/fithel.toml $(LOGIC)
	for corner in $(CORNERS); do $(PY) -m fithel.sequences $(LOGIC) --corner $$corner --build build || exit 1; done
	$(PY) -m fithel.sequences $(FS_CELLS) $(FS_MISSES) --corner fs --build build

# every walk of up to six events from NULL, forked as a tree from each parent's end state, on the
# extracted cells at tt and ss
walks: $(VENV)/installed
	-$(PY) -m fithel.walks $(LOGIC) $(foreach corner,$(CORNERS),--corner $(corner)) --build build

# the same walks on the Verilog models in Icarus
logic: $(VENV)/installed
	-$(PY) -m fithel.logic $(LOGIC) --build build

verdicts:
	$(PY) -m fithel.verdicts --folder build/verdicts $(VERDICTS)

signoff:
	signoff run signoff/fithel.toml

test: $(VENV)/installed
	@stage() { $(PY) -m fithel.stage "$$@"; }; \
	stage build $(MAKE) --no-print-directory library checks && \
	stage charz $(MAKE) --no-print-directory charz && \
	stage brute $(MAKE) --no-print-directory brute && \
	stage size $(MAKE) --no-print-directory size-check && \
	stage block $(MAKE) --no-print-directory block && \
	stage sequences $(MAKE) --no-print-directory sequences walks logic && \
	stage tests $(MAKE) --no-print-directory pytest && \
	stage signoff signoff run signoff/fithel.toml && \
	stage verdicts $(MAKE) --no-print-directory verdicts && \
	echo "build folder: $$(du -sm build | cut -f1) MB"

clean:
	rm -rf build
