# PET readout channel: tests, layout, sign-off and the main job

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= tt_1v80_27C
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: test unit layout signoff pending main plot clean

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

plot:
	python3 doc/plot_pulses.py doc/pulses.png

clean:
	rm -rf build
