COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/vfc_calibration_cosim.so
COSIM_SOURCES := rtl/vfc_calibration_cosim.sv rtl/vfc_calibration.sv

.PHONY: cosim
cosim: $(COSIM_LIB)

# vlnggen names its library after an argument ending in .v and finds none
# among SystemVerilog sources, so it writes .so, which is renamed
$(COSIM_LIB): $(COSIM_SOURCES) flow/cosim.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice -b vlnggen -- --top-module vfc_calibration_cosim \
		$(addprefix $(CURDIR)/,$(COSIM_SOURCES)) > vlnggen.log 2>&1
	test -f $(COSIM_DIR)/.so || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }
	mv $(COSIM_DIR)/.so $@
