ROOT    := ../..
BUILD   := $(ROOT)/build/logic
RTL     := $(ROOT)/rtl
MODEL   := $(ROOT)/build/model
PARAMS  ?= params_tt.txt
CASES   ?=
SOURCES := $(addprefix $(RTL)/,rx_pkg.sv rx_demux.sv rx_phase_detector.sv rx_prbs_checker.sv \
           rx_prbs_generator.sv rx_loop_filter.sv rx_pi_codes.sv rx_sequencer.sv rx_registers.sv \
           rx_logic.sv) tb_logic.sv
BINARY  := $(BUILD)/bench/logic_bench
LIBRARY := $(MODEL)/libvicinal_model.so

.PHONY: run build clean

run: $(BINARY)
	$(BINARY) $(PARAMS) $(CASES)

build: $(BINARY)

# the model library is the other half of the loop, so it is built first
$(LIBRARY): $(wildcard $(ROOT)/model/*.cpp $(ROOT)/model/*.h)
	$(MAKE) -C $(ROOT)/model

$(BINARY): $(SOURCES) bench.cpp $(LIBRARY) | $(BUILD)
	verilator --cc --exe --build -j 2 -O2 --top-module tb_logic -Mdir $(BUILD)/bench -o logic_bench \
	  -CFLAGS "-O2 -I$(abspath $(ROOT)/model)" \
	  -LDFLAGS "-L$(abspath $(MODEL)) -lvicinal_model -Wl,-rpath,$(abspath $(MODEL))" \
	  $(SOURCES) $(abspath bench.cpp)

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)/bench
