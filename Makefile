PYTHON := .venv/bin/python
CORNER ?= tt

.PHONY: all venv tables rtl layout layout-plot test converter dynamic start-width start-width-short mismatch transfer-fine linearity spectrum crossings signoff plots pending clean

all: venv tables rtl layout

venv: .venv/done

.venv/done: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# sizing tables, committed with their generator
tables: venv
	$(PYTHON) -m dootick.tables

rtl: build/logic/dootick_logic_tb.vvp

build/logic/dootick_logic_tb.vvp: rtl/dootick_logic.sv rtl/tb/dootick_logic_tb.sv
	mkdir -p build/logic
	iverilog -g2012 -Wall -o $@ $^

# the drawn ring core, from its script and the ring netlist. LVS takes the ring netlist without its
# estimated wire loads, which extraction replaces.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/ring.gds

build/layout/ring.gds: layout/ring.tcl circuit/ring.sp
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && RING_NETLIST=$(CURDIR)/circuit/ring.sp RING_OUT=. \
		magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/ring.tcl < /dev/null > magic.log 2>&1
	grep -q "^wrote ./ring.gds$$" build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	test -s $@
	grep -v "^cw" circuit/ring.sp > build/layout/ring_lvs.sp

# datasheet picture of the drawn core
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/ring.gds doc/ring_layout.png

test: venv rtl
	$(PYTHON) -m pytest tests -q -n 4

# trim, forced-tap calibration and the nine held intervals at one corner, on transistors
converter: all
	$(PYTHON) -m dootick.static --corner $(CORNER) --workdir build/converter/$(CORNER)

# PIECES (sweep across overrange late jumps) narrows the run, as in make dynamic CORNER=ss PIECES=jumps
dynamic: all
	$(PYTHON) -m dootick.dynamic --corner $(CORNER) --workdir build/dynamic/$(CORNER) $(if $(PIECES),--pieces $(PIECES))

# the top interval with Start high for 2.0, 2.5 and 3.0 ns (design review DR2)
start-width: all
	$(PYTHON) -m dootick.start_width --corner $(CORNER) --workdir build/start_width/$(CORNER)

# the front end alone, ring replaced by its load: Start width, late and missing Stop, code jumps, clk window
start-width-short: all
	$(PYTHON) -m dootick.start_width --short --corner $(CORNER) --workdir build/start_width_short/$(CORNER)

# fine ring transfer sweep at two step ceilings, numerical pulling against the circuit's
transfer-fine: all
	$(PYTHON) -m dootick.transfer --fine --corner $(CORNER) --workdir build/transfer_fine/$(CORNER)

# the model across the whole range every 5 ps (INL, DNL) and one long sine record (65,536 samples), from
# the corner's block benches, or from the held.par and sample.par of an earlier sndr run in PARAMETERS
linearity: all
	$(PYTHON) -m dootick.sndr --linearity --corner $(CORNER) --workdir build/linearity/$(CORNER) $(if $(PARAMETERS),--parameters $(PARAMETERS))

spectrum: all
	$(PYTHON) -m dootick.sndr --spectrum --corner $(CORNER) --workdir build/spectrum/$(CORNER) $(if $(PARAMETERS),--parameters $(PARAMETERS))

# every block's shortest bench at the crossings of the ranges, outside CI, two ngspice runs at a time
crossings: all
	$(PYTHON) -m dootick.crossings --workdir build/crossings

SEED ?= 1
# one mismatch seed at typical: the seed's trimmed line and ring core on transistors, then the model
mismatch: all
	$(PYTHON) -m dootick.mismatch --corner tt --seed $(SEED) --workdir build/mismatch/seed$(SEED)

signoff: all
	signoff run signoff/dootick.toml
	signoff run signoff/ring.toml

# datasheet plots from the logs of the last signoff run: static INL, ring transfer, fH against supply, sndr spectrum
plots: venv
	$(PYTHON) -m dootick.plots

.PHONY: flow
# the stock OpenROAD flow on the logic, slow and fast corners, into build/flow
flow: venv
	$(PYTHON) -m dootick.flow

pending:
	cat signoff/pending

clean:
	rm -rf build
