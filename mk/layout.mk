KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
GDS_DIR := build/gds

.PHONY: layout layout-plot

# DRAWN BLOCKS
layout: $(GDS_DIR)/vco_tune.gds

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

# LAYOUT PLOT FOR THE DATASHEET
layout-plot: doc/plots/vco_tune_layout.png

doc/plots/vco_tune_layout.png: $(GDS_DIR)/vco_tune.gds layout/plot.py
	mkdir -p doc/plots
	klayout -zz -rd gds=$< -rd png=$@ -r layout/plot.py
