ROOT    := ../..
BUILD   := $(ROOT)/build/logic
RTL     := $(ROOT)/rtl
SOURCES := $(addprefix $(RTL)/,rx_pkg.sv rx_demux.sv rx_phase_detector.sv rx_prbs_checker.sv \
           rx_prbs_generator.sv rx_loop_filter.sv rx_pi_codes.sv rx_sequencer.sv rx_registers.sv \
           rx_logic.sv)

.PHONY: run clean

run: $(BUILD)/reset.vvp
	vvp -n $(BUILD)/reset.vvp

$(BUILD)/reset.vvp: tb_reset.sv $(SOURCES) | $(BUILD)
	iverilog -g2012 -o $@ -s tb_reset tb_reset.sv $(SOURCES)

$(BUILD):
	mkdir -p $@

clean:
	rm -f $(BUILD)/reset.vvp
