# ------------------------------------------------------------------------------
# rtl.mk             Build and synthesis targets of the loop logic
# ------------------------------------------------------------------------------

# ==============================================================================
# Sources
# ==============================================================================

RTL_DIR       := rtl
RTL_BUILD     := build/rtl
RTL_MODULES   := therm_decode sigma_delta freq_detect band_search loop_filter \
                 sequencer clockgen_ctrl
RTL_SOURCES   := $(addprefix $(RTL_DIR)/,$(addsuffix .sv,$(RTL_MODULES)))
RTL_COSIM     := $(RTL_DIR)/clockgen_cosim.sv

IVERILOG      ?= iverilog
YOSYS         ?= yosys

# ==============================================================================
# Targets
# ==============================================================================

.PHONY: rtl rtl-synth

rtl: $(RTL_BUILD)/clockgen_cosim.vvp

$(RTL_BUILD)/clockgen_cosim.vvp: $(RTL_SOURCES) $(RTL_COSIM)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s clockgen_cosim -o $@ $(RTL_SOURCES) $(RTL_COSIM)

rtl-synth: $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	$(YOSYS) -p "read_slang $(RTL_SOURCES); synth -top clockgen_ctrl; stat" \
	  > $(RTL_BUILD)/synth.log
	@cells=$$(grep -E '^ +[0-9]+ +cells$$' $(RTL_BUILD)/synth.log | tail -1 \
	  | awk '{ print $$1 }'); \
	test -n "$$cells" || { echo "no cell count in $(RTL_BUILD)/synth.log"; exit 1; }; \
	echo "clockgen_ctrl cells = $$cells"
