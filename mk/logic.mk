ROOT ?= $(CURDIR)
BUILD ?= build

LOGIC_DIR := $(abspath $(BUILD))/logic
STDCELL_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_LIB = $(STDCELL_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE = $(STDCELL_DIR)/spice/sg13g2_stdcell.spice

.PHONY: logic logic-clean

logic: $(LOGIC_DIR)/bx_ctrl_cosim.so $(LOGIC_DIR)/bx_ctrl_gates.spice

# vlnggen names its output after the first source ending in .v, so the wrapper is copied under that name
$(LOGIC_DIR)/bx_ctrl_cosim.so: $(ROOT)/rtl/bx_ctrl_cosim.sv $(ROOT)/rtl/bx_ctrl.sv
	rm -rf $@ $(LOGIC_DIR)/bx_ctrl_cosim_obj_dir
	mkdir -p $(LOGIC_DIR)
	cp $(ROOT)/rtl/bx_ctrl_cosim.sv $(LOGIC_DIR)/bx_ctrl_cosim.v
	cd $(LOGIC_DIR) && ngspice vlnggen -- -sv --top-module bx_ctrl_cosim \
	  bx_ctrl_cosim.v $(ROOT)/rtl/bx_ctrl.sv > vlnggen.log 2>&1 \
	  || { tail -20 vlnggen.log; exit 1; }
	@test -f $@ || { tail -20 $(LOGIC_DIR)/vlnggen.log; exit 1; }

$(LOGIC_DIR)/bx_ctrl_gates.json: $(ROOT)/rtl/bx_ctrl.sv
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	mkdir -p $(LOGIC_DIR)
	yosys -q -l $(LOGIC_DIR)/yosys.log -p " \
	  read_liberty -lib $(STDCELL_LIB); \
	  read_slang $< --top bx_ctrl; \
	  synth -top bx_ctrl -flatten; \
	  dfflibmap -liberty $(STDCELL_LIB); \
	  abc -liberty $(STDCELL_LIB); \
	  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	  opt_clean -purge; \
	  insbuf -buf sg13g2_buf_1 A X; \
	  check -assert; \
	  stat -liberty $(STDCELL_LIB); \
	  write_json $@"

$(LOGIC_DIR)/bx_ctrl_gates.spice: $(LOGIC_DIR)/bx_ctrl_gates.json $(ROOT)/scripts/gates_to_spice.py
	python3 $(ROOT)/scripts/gates_to_spice.py $< bx_ctrl $(STDCELL_SPICE) bx_ctrl_gates $@

logic-clean:
	rm -rf $(LOGIC_DIR)
