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

# SYNTHESIS
# Yosys with its built-in slang reader, mapped to the typical sg13g2 cells.
SYNTH_DIR     := build/synth
SYNTH_TOP     := piafrac_ctrl
SYNTH_SOURCES := $(filter-out rtl/mash111_cosim.sv,$(RTL_SOURCES))
SYNTH_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: synth

synth: $(SYNTH_DIR)/$(SYNTH_TOP).v

$(SYNTH_DIR)/$(SYNTH_TOP).v: $(SYNTH_SOURCES)
	@test -f $(SYNTH_LIBERTY) || { echo "missing liberty $(SYNTH_LIBERTY)"; exit 1; }
	mkdir -p $(SYNTH_DIR)
	yosys -q -l $(SYNTH_DIR)/yosys.log -p "read_slang $(SYNTH_SOURCES); \
		synth -top $(SYNTH_TOP) -flatten; \
		dfflibmap -liberty $(SYNTH_LIBERTY); \
		abc -liberty $(SYNTH_LIBERTY); \
		opt_clean; \
		tee -o $(SYNTH_DIR)/stat.txt stat -liberty $(SYNTH_LIBERTY); \
		write_verilog -noattr $@"
	@grep -E ' cells$$|Chip area' $(SYNTH_DIR)/stat.txt
