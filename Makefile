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

.PHONY: layout layout-ota layout-caparray layout-filter rules
layout: layout-ota layout-caparray layout-filter
layout-ota: build/layout/ota.gds
layout-caparray: build/layout/caparray.gds
layout-filter: build/layout/filter.gds

# The kit's PCell library writes its preprocessed modules under fixed names in the temp folder,
# so each drawing gets a folder of its own to let two builds run side by side.
DRAW = mkdir -p build/tmp/$(notdir $@) && TMPDIR=build/tmp/$(notdir $@) $${PYTHON_EXE:-python3}

build/layout/ota.gds: layout/ota.py
	$(DRAW) layout/ota.py $@

build/layout/caparray.gds: layout/caparray.py
	$(DRAW) layout/caparray.py $@

build/layout/filter.gds: layout/filter.py build/layout/ota.gds build/layout/caparray.gds
	$(DRAW) layout/filter.py $@

# pictures of the drawn cells for the README and the datasheet
doc/%_layout.png: build/layout/%.gds scripts/layout_picture.py
	$${PYTHON_EXE:-python3} scripts/layout_picture.py $< $@

# own measure of LU.b, the wide-line spacing and vias wholly inside their metals on every drawn cell
rules: layout
	python3 -m mintrio.rules build/layout/ota.gds:ota build/layout/caparray.gds:caparray build/layout/filter.gds:filter

test:
	python3 -m pytest -q tests

signoff: netlist layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

startup-cases: netlist layout
	python3 scripts/startup_cases.py doc/startup_cases.md

.PHONY: crossings trim-sweep ota-hd3

crossings: netlist layout
	python3 scripts/crossings.py doc/crossings.md

trim-sweep: netlist layout
	python3 scripts/trim_sweep.py doc/trim_sweep.md doc/trim_sweep.png

ota-hd3: netlist layout
	python3 scripts/ota_hd3.py doc/ota_hd3.md

.PHONY: curves datasheet record-signoff

curves: netlist layout
	python3 scripts/curves.py doc

datasheet:
	python3 scripts/datasheet.py doc

# Records a whole sign-off run of the committed tree. A FAIL is recorded too, and still fails here.
record-signoff: netlist layout
	@test -z "$$(git status --porcelain)" || { echo "record-signoff: the tree has uncommitted changes" >&2; exit 1; }
	signoff run signoff/mintrio.toml; status=$$?; \
	python3 scripts/record_signoff.py build/signoff/mintrio doc/runs/signoff_mintrio.csv \
	    --commit $$(git rev-parse --short HEAD) --command "make record-signoff (signoff run signoff/mintrio.toml)" \
	    && exit $$status

.PHONY: model model-params

model: build/model/ota.osdi

build/model/ota.osdi: model/ota.va
	mkdir -p build/model
	openvaf model/ota.va -o $@

model-params: netlist layout model
	python3 scripts/model_params.py doc/model_params.md

# Trim and one_code at the four corners, on the filter extracted with capacitance only and with
# the wiring's resistance. A tree with uncommitted changes is refused unless ALLOW_DIRTY=1 is
# given. The record is written even when a run fails, and then the target fails.
.PHONY: rc-record

rc-record: netlist layout model
	python3 scripts/rc_record.py doc/rc_record.md doc/runs/rc_record.csv $(if $(ALLOW_DIRTY),--allow-dirty)

# [spice] osdi of signoff/mintrio.toml and benches/records.toml names the compiled model
signoff startup-cases crossings trim-sweep ota-hd3 curves record-signoff: model

# One OTA on its own bias in iref and track mode over temperature. The note is written even when
# a run fails, and then the target fails.
.PHONY: track-sweep

track-sweep: netlist layout model
	python3 scripts/track_sweep.py doc/track_sweep.md doc/track_sweep.png

# Records from the OTA model. Each writes its note even when a corner fails, and then fails.
.PHONY: model-records thd-amplitude ambient-step model-sweep

model-records:
	@status=0; for record in thd-amplitude ambient-step model-sweep; do $(MAKE) $$record || status=1; done; exit $$status

thd-amplitude: netlist layout model
	python3 scripts/thd_amplitude.py doc/thd_amplitude.md doc/thd_amplitude.png

ambient-step: netlist layout model
	python3 scripts/ambient_step.py doc/ambient_step.md doc/ambient_step.png

model-sweep: netlist layout model
	python3 scripts/model_sweep.py doc/model_sweep.md doc/model_sweep.png
