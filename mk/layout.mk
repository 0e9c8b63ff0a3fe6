KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
GDS_DIR := build/gds

.PHONY: layout layout-plot

# DRAWN BLOCKS
layout: $(GDS_DIR)/vco_tune.gds

$(GDS_DIR)/vco_tune.gds: layout/vco_tune.py
	mkdir -p $(GDS_DIR)
	klayout -zz -rd out=$@ -r layout/vco_tune.py

# LAYOUT PLOT FOR THE DATASHEET
layout-plot: doc/plots/vco_tune_layout.png

doc/plots/vco_tune_layout.png: $(GDS_DIR)/vco_tune.gds layout/plot.py
	mkdir -p doc/plots
	klayout -zz -rd gds=$< -rd png=$@ -r layout/plot.py
