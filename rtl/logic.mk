# cal_sar models for ngspice d_cosim

COSIM_DIR     := build/cosim
COSIM_SOURCES := rtl/cal_sar_cosim.sv rtl/cal_sar.sv

# Verilator sees edges from the unknown start at time zero, so a reset held from the start acts
# at once rather than on the first clock edge.
VLNGGEN_FLAGS := --top-module cal_sar_cosim --x-initial-edge --build-jobs 1

.PHONY: cosim
cosim: $(COSIM_DIR)/cal_sar_cosim.so $(COSIM_DIR)/cal_sar_cosim_wake.so

# vlnggen names its output after a .v source and falls back to a bare .so for .sv files, so each
# model is built in its own folder and renamed.
$(COSIM_DIR)/cal_sar_cosim.so: $(COSIM_SOURCES) rtl/logic.mk
	rm -rf $@ $(COSIM_DIR)/plain
	mkdir -p $(COSIM_DIR)/plain
	cd $(COSIM_DIR)/plain && ngspice vlnggen -- $(VLNGGEN_FLAGS) $(addprefix $(CURDIR)/,$(COSIM_SOURCES)) > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	test -f $(COSIM_DIR)/plain/.so || (cat $(COSIM_DIR)/plain/vlnggen.log; false)
	mv $(COSIM_DIR)/plain/.so $@

# Power-up variant that starts from the worst-case state
$(COSIM_DIR)/cal_sar_cosim_wake.so: $(COSIM_SOURCES) rtl/logic.mk
	rm -rf $@ $(COSIM_DIR)/wake
	mkdir -p $(COSIM_DIR)/wake
	cd $(COSIM_DIR)/wake && ngspice vlnggen -- $(VLNGGEN_FLAGS) -DCAL_SAR_WAKE $(addprefix $(CURDIR)/,$(COSIM_SOURCES)) > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	test -f $(COSIM_DIR)/wake/.so || (cat $(COSIM_DIR)/wake/vlnggen.log; false)
	mv $(COSIM_DIR)/wake/.so $@
