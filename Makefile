# IsoLevelStore build and checks

PYTHON ?= build/venv/bin/python
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all rtl venv test refresh layout pictures signoff check clean

all: rtl

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

venv: build/venv/.done

build/venv/.done:
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --no-cache-dir numpy scipy matplotlib pytest
	touch $@

test: rtl venv
	$(PYTHON) -m pytest -v tests

refresh: rtl venv
	signoff sim signoff/isolevelstore.toml refresh --corner tt
	$(PYTHON) -m isolevelstore.plot build/signoff/isolevelstore.sim.refresh/spec/refresh/tt doc/refresh_tt.png

layout:
	$(PYTHON_EXE) layout/draw.py build/gds

pictures: layout
	klayout -zz -r layout/picture.py

signoff: rtl venv layout
	status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

check: test signoff

clean:
	rm -rf build
