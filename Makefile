PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build test unit signoff pending loop model vco clean

all: build

include mk/rtl.mk
include mk/model.mk

build: lint cosim model-sim synth

unit: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: unit pending signoff

loop: build
	signoff sim signoff/piafrac.toml loop --corner tt
	mkdir -p doc/plots
	cp build/signoff/piafrac.sim.loop/spec/loop/tt/lock_tt.png doc/plots/lock_tt.png

model: build
	signoff sim signoff/piafrac.toml model --corner tt
	mkdir -p doc/plots
	cp build/signoff/piafrac.sim.model/spec/model/tt/coldstart_tt.png doc/plots/coldstart_tt.png

vco:
	signoff sim signoff/piafrac.toml vco --corner tt
	mkdir -p doc/plots
	cp build/signoff/piafrac.sim.vco/spec/vco/tt/tuning_curves.png doc/plots/tuning_curves_tt.png

clean:
	rm -rf build
