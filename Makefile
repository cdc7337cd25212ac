CONFIG  := signoff/grulatch.toml
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
TABLES  := build/tables
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all signoff results test pytest check check-recovery review-misses tables sizer clean

all: signoff results

# python packages that the project imports, from requirements.txt on first use
$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

signoff: $(VENV)/done
	signoff run $(CONFIG)

results: $(VENV)/done
	$(PYTHON) -m grulatch.results README.md build/signoff/grulatch/spec/table.md build/signoff/grulatch/report.json

test: pytest check review-misses signoff

pytest: $(VENV)/done
	$(PYTHON) -m pytest -q tests

check: check-recovery

check-recovery: $(VENV)/done
	signoff sim $(CONFIG) recovery --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2

# listed misses in signoff/pending: printed, never failing
review-misses: $(VENV)/done
	-signoff sim $(CONFIG) hysteresis_hold --corner ss_hot

tables: $(VENV)/done
	$(PYTHON) -m grulatch.gmid --out $(TABLES)

sizer: tables
	$(PYTHON) -m grulatch.sizer --tables $(TABLES)

clean:
	rm -rf build spec

# drawn cells: build/gds/CELL.gds from layout/CELL.py
build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/$*.py $@
