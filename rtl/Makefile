ROOT    := ..
BUILD   := $(ROOT)/build/logic
SOURCES := rx_pkg.sv rx_demux.sv rx_phase_detector.sv rx_prbs_checker.sv rx_prbs_generator.sv \
           rx_loop_filter.sv rx_pi_codes.sv rx_sequencer.sv rx_registers.sv rx_logic.sv

.PHONY: all lint synth clean

all: lint synth

lint:
	verilator --lint-only -Wall --top-module rx_logic $(SOURCES)

# a generic synthesis, to catch what is not synthesisable before the flow
synth: | $(BUILD)
	yosys -q -l $(BUILD)/synth.log -p 'read_slang $(SOURCES) --top rx_logic; synth -top rx_logic; check -assert; tee -o $(BUILD)/synth_stat.txt stat'
	@grep -E '^ +[0-9]+ cells' $(BUILD)/synth_stat.txt | tail -1

$(BUILD):
	mkdir -p $@

clean:
	rm -f $(BUILD)/synth.log $(BUILD)/synth_stat.txt
