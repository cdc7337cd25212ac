CONFIG  := signoff/grulatch.toml
DRAWN   := bias preamp thdac strongarm srlatch
GDS     := $(DRAWN:%=build/gds/%.gds)
WIRED   := build/wired/grulatch_wired.spice
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
TABLES  := build/tables
RUN     := build/signoff/grulatch
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all signoff results test pytest wired characterise review-misses crossings tables sizer plots records clean macro

all: signoff results

# python packages that the project imports, from requirements.txt on first use
$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

signoff: $(VENV)/done $(GDS) $(WIRED) build/gds/grulatch.gds build/lef/grulatch.lef
	signoff run $(CONFIG)
	echo "signoff run $(CONFIG) at $$(git describe --always --dirty)" > $(RUN)/run-name.txt
	for cell in $(DRAWN); do signoff run signoff/$$cell.toml || exit 1; done
	signoff run signoff/macro.toml

results: $(VENV)/done
	$(PYTHON) -m grulatch.results README.md build/signoff/grulatch/spec/table.md build/signoff/grulatch/report.json

test: pytest review-misses signoff

pytest: $(VENV)/done
	$(PYTHON) -m pytest -q tests

# listed misses in signoff/pending: printed, never failing
review-misses: $(VENV)/done $(GDS) $(WIRED)
	-signoff sim $(CONFIG) hysteresis_hold --corner ss_hot

# corner crossings beyond the locked five; run by hand, not in CI
CROSSINGS := ss_cold_cm_high ff_hot_low_supply_cm_low ff_hot_low_supply_cm_high \
	ss_low_rc_cold_cm_low ss_low_rc_cold_cm_high ss_low_rc_hot_cm_low ss_low_rc_hot_cm_high \
	ff_high_rc_cold_cm_low ff_high_rc_cold_cm_high ff_high_rc_hot_cm_low ff_high_rc_hot_cm_high
comma := ,
empty :=
space := $(empty) $(empty)
crossings: $(VENV)/done $(GDS) $(WIRED)
	signoff sim checks/crossings.toml delay hysteresis -j 3 --out build/crossings --corner $(subst $(space),$(comma),$(CROSSINGS))

# the datasheet's figures beyond the rows, at the five corners; run by hand, not in CI
characterise: $(VENV)/done $(GDS) $(WIRED)
	signoff sim $(CONFIG) pins powerup out_load hysteresis_codes threshold --corner $(CORNERS) --samples 0 -j 4 --out build/characterise
	signoff sim $(CONFIG) steps --corner tt --at ibias=8u,10u,12u --samples 0 -j 3 --out build/characterise_bias

# the model's long records from the last whole sign-off run, checked against transistor delays
$(RUN)/report.json:
	$(MAKE) signoff

RECORDS := doc/records/s_curve.csv doc/records/metastability.csv doc/records/delay_checks.csv \
	doc/records/near_trip.csv doc/records/summary.csv

records: $(RECORDS)

# the noise on the schematic cells: the extracted preamplifier's netlist reads low (pending
# row pex-tied-junctions)
$(RECORDS) &: $(RUN)/report.json grulatch/records.py grulatch/model.py $(VENV)/done $(GDS) $(WIRED)
	signoff sim $(CONFIG) model_noise --corner $(CORNERS) -j 2 --schematic --out build/records/noise
	signoff sim $(CONFIG) near_trip --corner ss_cold --out build/records/near_trip
	$(PYTHON) -m grulatch.records $(RUN) build/records/noise build/records/near_trip doc/records

tables: $(VENV)/done
	$(PYTHON) -m grulatch.gmid --out $(TABLES)

sizer: tables
	$(PYTHON) -m grulatch.sizer --tables $(TABLES)

clean:
	rm -rf build spec

# the channel with the floorplan's wire loads, which every channel bench simulates
wired: $(WIRED)

$(WIRED): cells/grulatch.spice benches/wires.inc grulatch/wired.py
	mkdir -p build/wired
	python3 -m grulatch.wired cells/grulatch.spice benches/wires.inc $@

# drawn cells: build/gds/CELL.gds from layout/CELL.py
build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/$*.py $@

# the channel's macro: the five drawn leaves placed and joined, and its abstract
LEAVES := bias preamp thdac strongarm srlatch

macro: build/gds/grulatch.gds build/lef/grulatch.lef doc/grulatch.png

build/gds/grulatch.gds: layout/grulatch.py layout/sky130.py $(LEAVES:%=build/gds/%.gds)
	mkdir -p build/gds
	$(PYTHON_EXE) layout/grulatch.py $@ $(LEAVES:%=build/gds/%.gds)

build/lef/grulatch.lef: build/gds/grulatch.gds layout/lef.py cells/grulatch.spice doc/datasheet.md
	mkdir -p build/lef
	$(PYTHON_EXE) layout/lef.py $< cells/grulatch.spice doc/datasheet.md $@

# datasheet curves from the whole sign-off run and the long records
CURVES  := delay_overdrive s_curve metastability threshold_transfer hysteresis noise_density supply_current
plots: $(DRAWN:%=doc/%.png) $(CURVES:%=doc/%.png)

$(CURVES:%=doc/%.png) &: $(RUN)/report.json $(RECORDS) grulatch/plots.py $(VENV)/done
	$(PYTHON) -m grulatch.plots $(RUN) doc --records doc/records --config $(CONFIG)

doc/%.png: build/gds/%.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@
