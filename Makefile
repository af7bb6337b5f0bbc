# PET readout channel: tests, layout, sign-off and the main job

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= tt_1v80_27C
PYTHON_EXE ?= /opt/eda/bin/python3
RECORDS := signoff/records/channel.toml
COMMIT   = $(shell git rev-parse --short HEAD)
LOCKED  := tt_1v80_27C ss_1v62_0C ff_1v98_70C

.PHONY: test unit layout signoff pending main plot datasheet clean crossings records

test: unit layout signoff pending

unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

layout: build/gds/core.gds

build/gds/core.gds: layout/core.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/core.py $@

signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

main:
	signoff sim signoff/channel.toml channel --corner $(CORNER)
	@grep -h '^pulse' build/signoff/channel.sim.channel/spec/channel/$(CORNER)/run.log

# Waveforms of the pulses bench at three corners, drawn into doc/pulses.png
plot: layout
	mkdir -p build/plot
	for corner in $(LOCKED); do \
	  signoff sim $(RECORDS) pulses --corner $$corner --out build/plot/$$corner > build/plot/$$corner.log || exit 1; \
	  grep -h '^peak\|^hits\|^width' build/plot/$$corner/spec/pulses/$$corner/run.log; \
	done
	python3 doc/plot_pulses.py build/plot doc/pulses.png $(COMMIT)

# Figure table of the datasheet from the run of signoff/channel.toml in build/
datasheet:
	python3 tools/datasheet.py build/signoff/channel/spec/values.csv \
	  --run "signoff run signoff/channel.toml" --commit $(COMMIT) > build/datasheet_table.rst
	mv build/datasheet_table.rst doc/datasheet_table.rst

# Every row at the three locked corners and the five crossings. Rows that miss
# are part of the record, so a miss does not stop the table.
crossings: layout
	signoff run $(RECORDS) --only spec || echo "signoff: some rows missed at the crossings; see the table"
	python3 tools/records.py table build/signoff/records/spec/values.csv \
	  build/signoff/records/spec/table.md $(COMMIT) > doc/corners_table.rst

# Records of the design review, each summarised in build/records/*.txt
records: layout
	mkdir -p build/records
	for current in 200p 1n; do \
	  signoff sim $(RECORDS) leakage --corner tt_1v80_27C --samples 30 --at ileak=$$current \
	    --out build/records/leakage_$$current > build/records/leakage_$$current.log || exit 1; \
	  python3 tools/records.py yield build/records/leakage_$$current leakage baseline_shift_mv 50 500 \
	    | tee build/records/leakage_$$current.txt || exit 1; \
	done
	# a decay that does not come back within the run is part of the record
	for corner in $(LOCKED); do \
	  signoff sim $(RECORDS) decay --corner $$corner --at gmin_shunt=1e-12,1e-15 \
	    --out build/records/decay_$$corner > build/records/decay_$$corner.log; \
	  grep '^decay' build/records/decay_$$corner.log | tee build/records/decay_$$corner.txt || exit 1; \
	done
	signoff sim $(RECORDS) leakage --corner ff_1v98_70C --at ileak=0,200p,1n --at trim=3.5p,-3.5p \
	  --out build/records/leakage_trim | grep '^leakage' | tee build/records/leakage_trim.txt
	signoff sim $(RECORDS) deadtime --corner tt_1v80_27C --out build/records/deadtime > /dev/null
	grep -h 'hit\|width' build/records/deadtime/spec/deadtime/tt_1v80_27C/run.log | tee build/records/deadtime.txt
	signoff sim $(RECORDS) startup --corner ff_1v98_70C --at trim=0,3p --out build/records/startup_trim \
	  | grep '^startup' | tee build/records/startup_trim.txt
	for corner in $(LOCKED); do \
	  signoff sim $(RECORDS) supply --corner $$corner --out build/records/supply_$$corner > /dev/null || exit 1; \
	  grep -h '^step\|not come' build/records/supply_$$corner/spec/supply/$$corner/run.log \
	    | tee build/records/supply_$$corner.txt; \
	done

clean:
	rm -rf build
