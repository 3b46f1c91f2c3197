# ------------------------------------------------------------------------------
# rtl.mk             Build and synthesis targets of the loop logic
# ------------------------------------------------------------------------------

# ==============================================================================
# Sources
# ==============================================================================

RTL_DIR       := rtl
RTL_BUILD     := build/rtl
RTL_MODULES   := therm_decode sigma_delta freq_detect band_search lock_detect loop_filter \
                 sequencer freq_monitor runlength_monitor regfile clockgen_ctrl
RTL_SOURCES   := $(addprefix $(RTL_DIR)/,$(addsuffix .sv,$(RTL_MODULES)))
RTL_COSIM     := $(RTL_DIR)/clockgen_cosim.v

NGSPICE       ?= ngspice
YOSYS         ?= yosys

# ==============================================================================
# Targets
# ==============================================================================

.PHONY: rtl rtl-synth

rtl: $(RTL_BUILD)/clockgen_cosim.so

# Verilator through ngspice's vlnggen, which names the library after the .v
# file and reports a failed build only in its log
$(RTL_BUILD)/clockgen_cosim.so: $(RTL_SOURCES) $(RTL_COSIM)
	@rm -rf $(RTL_BUILD)/clockgen_cosim_obj_dir $@
	@mkdir -p $(RTL_BUILD)
	cd $(RTL_BUILD) && $(NGSPICE) -- vlnggen -Wno-fatal --top-module clockgen_cosim \
	  $(abspath $(RTL_COSIM)) $(abspath $(RTL_SOURCES)) > vlnggen.log 2>&1
	@test -f $@ || { cat $(RTL_BUILD)/vlnggen.log; echo "vlnggen built no $@"; exit 1; }

rtl-synth: $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	$(YOSYS) -p "read_slang $(RTL_SOURCES); synth -top clockgen_ctrl; stat" \
	  > $(RTL_BUILD)/synth.log
	@cells=$$(grep -E '^ +[0-9]+ +cells$$' $(RTL_BUILD)/synth.log | tail -1 \
	  | awk '{ print $$1 }'); \
	test -n "$$cells" || { echo "no cell count in $(RTL_BUILD)/synth.log"; exit 1; }; \
	echo "clockgen_ctrl cells = $$cells"
