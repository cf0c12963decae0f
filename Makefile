# rodqcc build and checks

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEQUENCER := build/sequencer/rodqcc_sequencer.vvp
PYTHON ?= python3

.PHONY: all build decide test pytest signoff pending clean

all: build decide

build: $(SEQUENCER)

# compile the sequencer for ngspice's d_cosim
$(SEQUENCER): rtl/rodqcc_sequencer.sv rtl/rodqcc_sequencer_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s rodqcc_sequencer_cosim -o $@ $^

# main job: decisions at the typical corner
decide: build
	signoff sim signoff/rodqcc.toml decide --corner tt

test: build pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole
signoff: build
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
