PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build test unit signoff pending loop model vco noise tail-check loop-channels crossings spread crossings-vco crossings-model crossings-loop crossings-noise crossings-spur crossings-tunewin clean

all: build

include mk/rtl.mk
include mk/model.mk
include mk/layout.mk
include mk/flow.mk

build: lint cosim model-sim synth layout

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
	cp build/signoff/piafrac.sim.loop/spec/loop/tt/steps_tt.png doc/plots/steps_tt.png

model: build
	signoff sim signoff/piafrac.toml model --corner tt
	mkdir -p doc/plots
	cp build/signoff/piafrac.sim.model/spec/model/tt/coldstart_tt.png doc/plots/coldstart_tt.png
	cp build/signoff/piafrac.sim.model/spec/model/tt/hop_worst_tt.png doc/plots/hop_worst_tt.png

vco: layout
	signoff sim signoff/piafrac.toml vco --corner tt
	mkdir -p doc/plots
	cp build/signoff/piafrac.sim.vco/spec/vco/tt/tuning_curves.png doc/plots/tuning_curves_tt.png

noise: build
	signoff sim signoff/piafrac.toml noise --corner ff
	mkdir -p doc/plots
	cp build/signoff/piafrac.sim.noise/spec/noise/ff/phase_noise.png doc/plots/phase_noise_ff.png

# the loop bench on the channels at the band's ends at every CI corner, outside CI
LOOP_CHANNELS := 0 39
loop-channels: build
	@status=0; for channel in $(LOOP_CHANNELS); do \
		signoff sim signoff/piafrac.toml loop -D channel=$$channel --corner tt,ss,ff -j 3 \
			--out build/channels/loop$$channel || status=1; \
	done; exit $$status

# the tail gate filter's leakage check at the hot slow corner, on the schematic
tail-check:
	$(PYTHON) benches/tailcheck.py

crossings:
	$(PYTHON) benches/crossings.py

# every bench with corners, at the six crossings, outside CI (benches/crossings.toml)
CROSSING_CORNERS := ss_cold,ff_hot,ss_bcs,ff_wcs,ff_wcs_hot,ss_bcs_cold
crossings-vco: layout-merged
	signoff sim benches/crossings.toml vco --corner $(CROSSING_CORNERS) -j 2 --out build/crossings/vco

crossings-model crossings-loop crossings-noise crossings-spur: crossings-%: build
	signoff sim benches/crossings.toml $* --corner $(CROSSING_CORNERS) -j 2 --out build/crossings/$*

# the window comparator needs no build, and its mismatch row runs at tt alone
crossings-tunewin:
	signoff sim benches/crossings.toml tunewin --corner $(CROSSING_CORNERS) --samples 0 -j 2 --out build/crossings/tunewin

clean:
	rm -rf build

# the bank's band 0 top and band 15 bottom with one factor moved from tt at a time (benches/spread.toml)
SPREAD_CORNERS := tt_mos_ff,tt_cap_wcs,tt_res_bcs,tt_vdd_126,tt_temp_105,tt_q_10,tt_mos_ss,tt_cap_bcs,tt_res_wcs,tt_vdd_114,tt_temp_m40,tt_q_12
spread: layout-merged
	signoff sim benches/spread.toml vco --corner $(SPREAD_CORNERS) -j 4 --out build/spread/vco
