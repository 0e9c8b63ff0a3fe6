RTL_SOURCES   := $(wildcard rtl/*.sv)
COSIM_SOURCES := rtl/mash111_cosim.sv rtl/mash111.sv
COSIM_DIR     := build/cosim
COSIM_LIBRARY := $(COSIM_DIR)/mash111_cosim.so

.PHONY: lint cosim mash-cosim

# LINT
lint:
	@for file in $(RTL_SOURCES); do \
		echo "verilator --lint-only -Wall -y rtl $$file"; \
		verilator --lint-only -Wall -y rtl $$file || exit 1; \
	done

# D_COSIM LIBRARY
cosim: $(COSIM_LIBRARY)

# vlnggen names its library after the first .v source, so a SystemVerilog-only
# build comes out as a hidden ".so" and is renamed here.
$(COSIM_LIBRARY): $(COSIM_SOURCES)
	rm -rf $(COSIM_DIR)/_obj_dir $(COSIM_DIR)/.so
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module mash111_cosim \
		$(abspath $(COSIM_SOURCES)) < /dev/null
	mv $(COSIM_DIR)/.so $@

# D_COSIM BENCH
mash-cosim: $(COSIM_LIBRARY)
	cp benches/spiceinit $(COSIM_DIR)/.spiceinit
	cd $(COSIM_DIR) && ngspice -b $(abspath benches/mash_cosim.sp)
