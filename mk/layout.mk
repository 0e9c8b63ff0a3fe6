KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
GDS_DIR := build/gds
EXTRACTED_DIR := build/extracted
MERGED_DIR := build/layout

.PHONY: layout layout-merged layout-plot

# DRAWN BLOCKS
layout: $(GDS_DIR)/vco_tune.gds

# The merged netlist stays out of `layout`: the bank's LVS fault builds that target, and an
# extraction that no longer matches must fail in lvs, not in the build.
layout-merged: $(MERGED_DIR)/vco_tune_merged.spice
build vco: layout-merged

# The kit's PCell library writes each preprocessed module to the temporary
# folder under a fixed name and deletes it after loading, so two KLayout runs
# at once (two fault builds side by side) can delete each other's file and
# leave a run without PCells under a build that still passed. Each run gets a folder of its
# own, the old GDS is removed first, and a run that writes none fails.
$(GDS_DIR)/vco_tune.gds: layout/vco_tune.py
	mkdir -p $(GDS_DIR)
	rm -f $@
	tmp=$$(mktemp -d) && TMPDIR=$$tmp klayout -zz -rd out=$@ -r layout/vco_tune.py; \
	status=$$?; rm -rf $$tmp; test $$status -eq 0 && test -s $@

# MERGED EXTRACTION
# Magic gives every finger as a device of its own; the benches of the synthesizer simulate the
# bank with parallel fingers merged and every wiring capacitor kept (signoff `extracted` key).
# Magic's netlist comes from the bank's own configuration, which keeps it.
$(EXTRACTED_DIR)/vco_tune.spice: $(GDS_DIR)/vco_tune.gds
	rm -f $@
	signoff extract signoff/vco_tune.toml vco_tune
	test -s $@

$(MERGED_DIR)/vco_tune_merged.spice: $(EXTRACTED_DIR)/vco_tune.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< $@

# LAYOUT PLOT FOR THE DATASHEET
layout-plot: doc/plots/vco_tune_layout.png

doc/plots/vco_tune_layout.png: $(GDS_DIR)/vco_tune.gds layout/plot.py
	mkdir -p doc/plots
	klayout -zz -rd gds=$< -rd png=$@ -r layout/plot.py
