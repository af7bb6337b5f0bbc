# PET readout channel: tests, sign-off and the main job

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= tt_1v80_27C

.PHONY: test unit signoff pending main plot clean

test: unit signoff pending

unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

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
