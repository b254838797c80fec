CELLS := ota caparray bias trimdac
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup netlist test signoff startup-cases

setup:
	python3 -m pip install -q -r requirements.txt
	mkdir -p $(HOME)/.xschem

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch cells/%.sym scripts/netlist.sh
	scripts/netlist.sh $*

# cells/caparray.sch and .sym are written by this script, and the array's layout by layout/caparray.py
cells/caparray.sch cells/caparray.sym &: scripts/draw_caparray.py
	python3 scripts/draw_caparray.py

.PHONY: layout-caparray
layout-caparray: build/layout/caparray.gds

build/layout/caparray.gds: layout/caparray.py
	$${PYTHON_EXE:-python3} layout/caparray.py $@

test:
	python3 -m pytest -q tests

signoff: netlist
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

startup-cases: netlist
	python3 scripts/startup_cases.py doc/startup_cases.md
