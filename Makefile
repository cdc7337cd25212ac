# Grulatch: sign-off, tests, gm/ID tables.
#   make          the whole sign-off; writes the results table (spec/table.md) into README.md
#   make test     pytest, then the whole sign-off (its verdict decides)
#   make tables   gm/ID tables of the kit's devices at the five corners (build/tables)
#   make sizer    the sizer's picks for the preamplifier, from the tables
PYTHON  ?= python3
CONFIG  := signoff/grulatch.toml
TABLES  := build/tables

.PHONY: all signoff results test pytest tables sizer clean

all: signoff results

signoff:
	signoff run $(CONFIG)

results:
	$(PYTHON) -m grulatch.results README.md spec/table.md build/signoff/grulatch/report.json

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

tables:
	$(PYTHON) -m grulatch.gmid --out $(TABLES)

sizer: tables
	$(PYTHON) -m grulatch.sizer --tables $(TABLES)

clean:
	rm -rf build spec
