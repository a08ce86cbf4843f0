# IsoLevelStore build and checks

PYTHON ?= build/venv/bin/python
PYTHON_EXE ?= /opt/eda/bin/python3
FLOW_HOME ?= /opt/orfs/flow
export PYTHON_EXE FLOW_HOME
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all rtl venv test refresh gds layout pictures datasheet signoff check clean

all: rtl

rtl: build/rtl/sequencer.vvp build/rtl/sequencer16.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv rtl/clock_gate.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $< rtl/clock_gate.sv

build/rtl/sequencer16.vvp: rtl/sequencer.sv rtl/clock_gate.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -P sequencer.Cells=16 -o $@ $< rtl/clock_gate.sv

venv: build/venv/.done

build/venv/.done:
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --no-cache-dir numpy scipy matplotlib pytest klayout
	touch $@

# The comparator's layout test reads the drawn GDS.
test: rtl venv layout
	$(PYTHON) -m pytest -v tests

# The benches simulate the drawn blocks from their GDS, so every target that calls signoff builds the layouts.
refresh: rtl venv layout
	signoff sim signoff/isolevelstore.toml refresh --corner tt
	$(PYTHON) -m isolevelstore.plot build/signoff/isolevelstore.sim.refresh/spec/refresh/tt build/refresh_tt.png

# The blocks with parallel fingers are simulated from their extraction with the fingers merged,
# so a change of their schematic or drawing reaches the benches through this step. Their
# configurations name the reduced netlist, so layout/extraction.toml lists them for Magic.
REDUCED := bias comparator buffer_core ramp

# Nets of a reduced block that move within a run, SIGNALS_<cell>. The ramp's other nets (the
# ladder, its switches, the decode and the trim pins) hold their level, so their couplings to
# each other are split to vss, which cuts the levels deck by about a fifth (bench guide,
# Reduced extraction).
SIGNALS_ramp := ramp,x,g,dump,vb,vs,nref,vdd,ramp_reset

# Blocks whose dummies (drain, gate and source on one net) are left out of the reduced netlist,
# DUMMIES_<cell>. The ramp's end dummies sit on the gate line and on nref, which carry 2 pF and
# the reference, and with them every homotopy of the whole-circuit operating point failed at
# ss (failure note on the whole-circuit operating point with the ramp's dummies). The other
# blocks keep theirs, because their junctions sit on fast inner nodes: without the
# comparator's, a reading moved by 2 mV more.
DUMMIES_ramp := yes

# The GDS alone serves a planted layout fault in a reduced block, whose extraction
# would stop make layout before LVS could judge it.
gds:
	$(PYTHON_EXE) layout/draw.py build/gds

layout: gds
	signoff extract layout/extraction.toml $(REDUCED)
	$(foreach cell,$(REDUCED),$(PYTHON_EXE) layout/reduce.py build/extracted/$(cell).spice build/reduced/$(cell).spice \
	  $(if $(SIGNALS_$(cell)),--signals $(SIGNALS_$(cell))) $(if $(DUMMIES_$(cell)),--dummies) && ) true

pictures: layout
	klayout -zz -r layout/picture.py

# Plots of the datasheet, from the run folders that the last make check left
DATASHEET_RUN ?= signoff run in build/signoff/isolevelstore

datasheet: venv
	$(PYTHON) -m isolevelstore.datasheet build/signoff/isolevelstore/spec doc "$(DATASHEET_RUN)"

# Run the drawn blocks' configurations one after another on two cores beside the whole
# memory's, which takes the others, so that no core carries two simulations. On four cores
# or fewer they follow the memory's on every core.
BLOCK_CONFIGS := $(filter-out signoff/isolevelstore.toml %.limits.toml,$(CONFIGS))
CORES := $(shell nproc)
BESIDE := $(shell [ $(CORES) -gt 4 ] && echo yes)

signoff: rtl venv layout
	mkdir -p build/logs
	blocks() { \
	  for config in $(BLOCK_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config -j $(if $(BESIDE),2,$(CORES)) > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.rc; \
	  done; \
	}; \
	status=0; \
	if [ -n "$(BESIDE)" ]; then \
	  blocks & \
	  signoff run signoff/isolevelstore.toml -j $$(($(CORES) - 2)) || status=1; wait; \
	else \
	  signoff run signoff/isolevelstore.toml -j $(CORES) || status=1; blocks; \
	fi; \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff of $$name:"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.rc)" = 0 ] || status=1; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

check: test signoff

clean:
	rm -rf build

# The sixteen-cell bank at tt, outside CI because it takes hours. BANK16_FRAMES
# sets the frames with refresh on.
BANK16_FRAMES ?= 5
.PHONY: bank16

bank16: rtl venv layout
	signoff sim benches/bank16.toml bank16 --corner tt -D frames=$(BANK16_FRAMES) --out build/bank16

# The power-up from discharged stores at one corner, outside CI, for the datasheet.
# DISCHARGED_CORNER sets the corner.
DISCHARGED_CORNER ?= tt
.PHONY: discharged

discharged: rtl venv layout
	signoff sim benches/discharged.toml discharged --corner $(DISCHARGED_CORNER) --out build/discharged

.PHONY: flow
flow: venv
	$(PYTHON) -m isolevelstore.flow
