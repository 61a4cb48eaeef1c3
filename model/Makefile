CXX ?= g++
CXXFLAGS ?= -O2
REQUIRED := -std=c++17 -fPIC -fno-semantic-interposition -fopenmp-simd -Wall -Wextra
PYTHON ?= python3
BUILD ?= ../build/model

SOURCES := parameters.cpp analog.cpp lane.cpp dpi.cpp ami.cpp vicinal_rx.cpp vicinal_rx_corners.cpp
OBJECTS := $(SOURCES:%.cpp=$(BUILD)/%.o)
LIBRARY := $(BUILD)/libvicinal_model.so
AMI_LIBRARY := $(BUILD)/vicinal_rx_x86_amd64.so
SHIPPED := $(BUILD)/vicinal_rx.ibs $(BUILD)/vicinal_rx.ami $(addprefix $(BUILD)/,$(wildcard ami_tests/*.txt))

.PHONY: all generate clean

all: $(LIBRARY) $(AMI_LIBRARY) $(SHIPPED)

$(LIBRARY): $(OBJECTS)
	$(CXX) -shared -o $@.part $^
	mv $@.part $@

# the name that the .ibs gives for 64-bit Linux
$(AMI_LIBRARY): $(LIBRARY)
	cp $< $@.part
	mv $@.part $@

# IBIS wants the .ibs, the .ami and the library in one folder
$(SHIPPED): $(BUILD)/%: % | $(BUILD)
	mkdir -p $(dir $@)
	cp $< $@.part
	mv $@.part $@

$(BUILD)/%.o: %.cpp $(wildcard *.h) | $(BUILD)
	$(CXX) $(REQUIRED) $(CXXFLAGS) -c -o $@ $<

$(BUILD):
	mkdir -p $@

generate:
	$(PYTHON) vicinal_rx.py

clean:
	rm -rf $(BUILD)
