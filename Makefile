PYTHON := .venv/bin/python
CORNER ?= tt

.PHONY: all venv tables rtl test converter dynamic start-width signoff plots pending clean

all: venv tables rtl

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

test: venv rtl
	$(PYTHON) -m pytest tests -q

# trim, forced-tap calibration and the nine held intervals at one corner, on transistors
converter: all
	$(PYTHON) -m dootick.static --corner $(CORNER) --workdir build/converter/$(CORNER)

dynamic: all
	$(PYTHON) -m dootick.dynamic --corner $(CORNER) --workdir build/dynamic/$(CORNER)

# the top interval with Start high for 2.0, 2.5 and 3.0 ns (design review DR2)
start-width: all
	$(PYTHON) -m dootick.start_width --corner $(CORNER) --workdir build/start_width/$(CORNER)

signoff: all
	signoff run signoff/dootick.toml

# datasheet plot from the static logs of the last signoff run
plots: venv
	$(PYTHON) -m dootick.plots

pending:
	cat signoff/pending

clean:
	rm -rf build
