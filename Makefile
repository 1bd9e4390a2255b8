PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := ac noise offset power sleep wakeup prbs7 prbs5 stability stability_high model tia_pair offset_range offset_ends \
	rssi psrr ripple range burst overload acquisition acquisition_step ramp_data ac_high eye_high ramp hold
RAMPS := 1 100

.PHONY: all deps tables check-tables layout layout-plot wiring line test tt crossings mismatch records signoff pending ci clean plots runs

all: ci

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy matplotlib pytest gdstk

# SIZING TABLES
tables:
	$(PYTHON) tables/gmid.py

check-tables:
	$(PYTHON) tables/gmid.py --out build/tables
	diff -u tables/gmid.md build/tables/gmid.md
	cmp tables/gmid.csv build/tables/gmid.csv

# DRAWN CORE
layout: deps
	$(PYTHON) layout/tia_pair.py

layout-plot: layout
	$(PYTHON) layout/plot.py

wiring: layout
	signoff extract signoff/tia_pair.toml tia_pair
	$(PYTHON) layout/wiring.py

# LINE SYNTHESIS AGAINST THE PAIR'S Z_IN AT TT
line: layout
	signoff sim signoff/receiver.toml tia_pair --corner tt
	$(PYTHON) tools/synth_line.py build/signoff/receiver.sim.tia_pair/spec/tia_pair/tt/zin.txt

# PROJECT TESTS
test: deps
	$(PYTHON) -m pytest -q tests

# RECEIVER AT THE TYPICAL CORNER
tt: layout
	@for bench in $(BENCHES); do signoff sim signoff/receiver.toml $$bench --corner tt || exit 1; done
	@for ramp in $(RAMPS); do signoff sim signoff/receiver.toml startup --corner tt --at ramp_us=$$ramp || exit 1; done

# CROSSINGS OF THE RANGES, OUTSIDE CI
CROSSINGS := ss_cold,ff_hot_low_vdd,ff_hot_poly_high,ff_cold_poly_high

crossings: layout
	@status=0; for bench in $(BENCHES); do \
	  signoff sim -j 8 signoff/crossings/receiver.toml $$bench --corner $(CROSSINGS) --out build/crossings/$$bench || status=1; \
	done; \
	signoff sim -j 8 signoff/crossings/receiver.toml startup --corner $(CROSSINGS) --at ramp_us=1,100 --out build/crossings/startup || status=1; \
	exit $$status

# MISMATCH BEYOND THE ROW, OUTSIDE CI
mismatch: layout
	signoff sim -j 8 signoff/receiver.toml offset --corner tt,ss_cold --samples 200 --out build/mismatch

# DATASHEET FIGURES FROM NAMED RUNS
DATASHEET_RUNS := model:tt model:ss_hot model:ss_cold model:ff_hot model:ff_cold \
	noise:ss_hot prbs7:tt wakeup:tt tia_pair:tt tia_pair:ss_hot tia_pair:ff_cold overload:tt \
	psrr:tt psrr:ss_hot psrr:ss_cold psrr:ff_hot psrr:ff_cold
DATASHEET_CORNERS := tt ss_hot ss_cold ff_hot ff_cold
RSSI_CURRENTS := 0,1,2,5,10,20,50,100,200,500
comma := ,
space := $(empty) $(empty)

plots: layout
	@printf '%s\n' $(DATASHEET_RUNS) | xargs -P 4 -I RUN sh -c 'bench=$${0%%:*}; corner=$${0#*:}; \
	  signoff sim signoff/receiver.toml $$bench --corner $$corner --out build/datasheet/$${bench}_$$corner > /dev/null' RUN
	@for corner in $(DATASHEET_CORNERS); do \
	  signoff sim -j 8 signoff/receiver.toml rssi --corner $$corner --samples 0 --at iph_ua=$(RSSI_CURRENTS) \
	    --out build/datasheet/rssi_$$corner || exit 1; \
	done
	signoff sim signoff/datasheet/receiver.toml ramp --corner tt --samples 0 --out build/datasheet/ramp_tt
	signoff sim -j 2 signoff/receiver.toml ac_high --corner tt --at iph_ua=100,500 --out build/datasheet/ac_high_tt
	signoff sim -j 5 signoff/datasheet/receiver.toml rssi_compliance --corner $(subst $(space),$(comma),$(DATASHEET_CORNERS)) \
	  --at iph_ua=500 --out build/datasheet/rssi_compliance
	$(PYTHON) doc/plots.py build/datasheet

# EVERY BENCH AT ITS ROWS' CORNERS, AND THE DATASHEET'S TABLES FROM THOSE RUNS AND THE PLOTS' RUNS, OUTSIDE CI
runs: layout
	signoff sim -j 8 signoff/receiver.toml $(BENCHES) startup --out build/runs
	$(PYTHON) doc/tables.py build/runs/spec --plots build/datasheet

# LONG PRBS31 RECORDS THROUGH THE MODEL, OUTSIDE CI
# The pipe into tee runs under bash with pipefail, so that a failing records.py fails the target.
RECORD_CORNERS := tt ss_hot

records: layout
	@for corner in $(RECORD_CORNERS); do \
	  signoff sim signoff/receiver.toml model --corner $$corner --out build/records/model_$$corner || exit 1; \
	done
	signoff sim signoff/receiver.toml noise --corner ss_hot --out build/records/noise_ss_hot
	bash -o pipefail -c '$(PYTHON) model/records.py build/records/model_tt/spec/model/tt/model_record.json | tee build/records/tt.txt'
	bash -o pipefail -c '$(PYTHON) model/records.py build/records/model_ss_hot/spec/model/ss_hot/model_record.json \
	  --noise-log build/records/noise_ss_hot/spec/noise/ss_hot/run.log | tee build/records/ss_hot.txt'

# SIGN-OFF, WHOLE, ON EVERY CONFIGURATION
signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

ci: deps check-tables layout test
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
