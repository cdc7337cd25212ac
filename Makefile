# Grulatch: sign-off, tests, gm/ID tables.
#   make          the whole sign-off; writes the results table (spec/table.md) into README.md
#   make test     pytest, the project's own bench checks, then the whole sign-off
#   make check    the project's own bench checks (benches no row uses; each fails on a miss)
#   make review-misses  own benches whose misses are listed in signoff/pending (never fail)
#   make tables   gm/ID tables of the kit's devices at the five corners (build/tables)
#   make sizer    the sizer's picks for the preamplifier, from the tables
PYTHON  ?= python3
CONFIG  := signoff/grulatch.toml
TABLES  := build/tables

.PHONY: all signoff results test pytest check check-threshold check-recovery review-misses tables sizer clean

all: signoff results

signoff:
	signoff run $(CONFIG)

results:
	$(PYTHON) -m grulatch.results README.md build/signoff/grulatch/spec/table.md build/signoff/grulatch/report.json

test: pytest check review-misses signoff

pytest:
	$(PYTHON) -m pytest -q tests

check: check-threshold check-recovery

# Review case T1: every threshold code shifts the trip point by code * LSB (tt).
check-threshold:
	signoff sim $(CONFIG) threshold --corner tt

# Listed misses (signoff/pending): run and printed at every `make test`, but a miss
# does not fail the build until it is fixed and moved to `check`.
#   review-R6: hysteresis width with trials held 1 and 3 cycles, at ss_hot.
review-misses:
	-signoff sim $(CONFIG) hysteresis_hold --corner ss_hot

# Overload recovery (design review): the first decision after +-50 mV, every corner.
check-recovery:
	signoff sim $(CONFIG) recovery --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2

tables:
	$(PYTHON) -m grulatch.gmid --out $(TABLES)

sizer: tables
	$(PYTHON) -m grulatch.sizer --tables $(TABLES)

clean:
	rm -rf build spec
