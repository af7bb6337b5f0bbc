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
CDETS   := 0 1p 3p 5p 10p
CHARGES := 1000 7000 20000

.PHONY: test unit layout signoff pending main plot datasheet clean crossings records noise-cdet bgo linearity efficiency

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

main: layout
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
	# the two supplies in either order, vdd_in up to 100 ms after vdd and before it
	signoff sim $(RECORDS) startup --corner tt_1v80_27C --at lag=-100m,-1m,0,1m,100m -j 2 --out build/records/startup_order \
	  | grep '^startup' | tee build/records/startup_order.txt
	# each bias pin at zero for 1 s on a running channel, then restored
	signoff sim $(RECORDS) bias_loss --corner tt_1v80_27C --at lost=1,2,3,4,5 -j 2 --out build/records/bias_loss \
	  | grep '^bias_loss' | tee build/records/bias_loss.txt
	for corner in $(LOCKED); do \
	  signoff sim $(RECORDS) supply --corner $$corner --out build/records/supply_$$corner > /dev/null || exit 1; \
	  grep -h '^step\|not come' build/records/supply_$$corner/spec/supply/$$corner/run.log \
	    | tee build/records/supply_$$corner.txt; \
	done

# Curves of doc/records.rst. Every point is its own signoff run, one at a time,
# and a point that fails stays in the CSV as failed; the script then exits 1.
noise-cdet: layout
	mkdir -p build/records
	for cdet in $(CDETS); do \
	  signoff sim $(RECORDS) noise --samples 0 --corner tt_1v80_27C --at cdet=$$cdet --out build/records/noise_$$cdet \
	    > build/records/noise_$$cdet.log 2>&1 || echo "noise at $$cdet: signoff exited non-zero"; \
	done
	python3 tools/curves.py noise $(COMMIT) doc/noise_cdet.csv doc/noise_cdet.png \
	  $(foreach cdet,$(CDETS),$(cdet)=build/records/noise_$(cdet))

bgo: layout
	mkdir -p build/records
	for corner in $(LOCKED); do \
	  signoff sim $(RECORDS) bgo --samples 0 --corner $$corner --out build/records/bgo_$$corner \
	    > build/records/bgo_$$corner.log 2>&1 || echo "bgo at $$corner: signoff exited non-zero"; \
	done
	python3 tools/curves.py bgo $(COMMIT) doc/bgo.csv doc/bgo.png \
	  $(foreach corner,$(LOCKED),$(corner)=build/records/bgo_$(corner))

# The model's parameters come from its own bench at each corner, which also runs
# the threshold search. The efficiency record runs that bench into a folder of its
# own, so the two targets can run at once.
linearity: layout
	mkdir -p build/records
	for corner in $(LOCKED); do \
	  for charge in $(CHARGES); do \
	    signoff sim $(RECORDS) gain --samples 0 -j 2 --corner $$corner --at qe=$$charge --out build/records/gain_$${corner}_$$charge \
	      > build/records/gain_$${corner}_$$charge.log 2>&1 || echo "gain at $$corner, $$charge e: signoff exited non-zero"; \
	  done; \
	  signoff sim $(RECORDS) model --samples 0 -j 2 --corner $$corner --out build/records/model_$$corner \
	    > build/records/model_$$corner.log 2>&1 || echo "model at $$corner: signoff exited non-zero"; \
	done
	python3 tools/curves.py linearity $(COMMIT) doc/linearity.csv doc/linearity.png build/records/linearity \
	  $(foreach corner,$(LOCKED),$(foreach charge,$(CHARGES),$(corner):$(charge)=build/records/gain_$(corner)_$(charge))) \
	  --model $(foreach corner,$(LOCKED),$(corner)=build/records/model_$(corner)/spec/model/$(corner)/model.params)

efficiency: layout
	mkdir -p build/records
	signoff sim $(RECORDS) model --samples 0 -j 2 --corner tt_1v80_27C --out build/records/efficiency_model \
	  > build/records/efficiency_model.log 2>&1 || echo "model at tt_1v80_27C: signoff exited non-zero"
	python3 tools/curves.py efficiency $(COMMIT) doc/efficiency.csv doc/efficiency.png build/records/efficiency \
	  build/records/efficiency_model

clean:
	rm -rf build
