PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := ac noise offset power sleep wakeup prbs7 prbs5 stability tia_pair offset_range offset_ends
RAMPS := 1 100

.PHONY: all deps tables check-tables line test tt signoff pending ci clean

all: ci

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy matplotlib pytest

# SIZING TABLES
tables:
	$(PYTHON) tables/gmid.py

check-tables:
	$(PYTHON) tables/gmid.py --out build/tables
	diff -u tables/gmid.md build/tables/gmid.md
	cmp tables/gmid.csv build/tables/gmid.csv

# LINE SYNTHESIS AGAINST THE PAIR'S Z_IN AT TT
line:
	signoff sim signoff/receiver.toml tia_pair --corner tt
	$(PYTHON) tools/synth_line.py build/signoff/receiver.sim.tia_pair/spec/tia_pair/tt/zin.txt

# PROJECT TESTS
test: deps
	$(PYTHON) -m pytest -q tests

# RECEIVER AT THE TYPICAL CORNER
tt: deps
	@for bench in $(BENCHES); do signoff sim signoff/receiver.toml $$bench --corner tt || exit 1; done
	@for ramp in $(RAMPS); do signoff sim signoff/receiver.toml startup --corner tt --at ramp_us=$$ramp || exit 1; done

# SIGN-OFF, WHOLE, ON EVERY CONFIGURATION
signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

ci: deps check-tables test
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
