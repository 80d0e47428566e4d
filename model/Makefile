MODEL_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
MODEL_BUILD := $(abspath $(MODEL_DIR)/../build/model)

MODEL_CXX ?= g++
MODEL_CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
MODEL_DEPFLAGS = -MMD -MP -I$(MODEL_DIR)

MODEL_LIB := $(MODEL_BUILD)/libmeasure.a
MODEL_CLI_OBJ := $(MODEL_BUILD)/cli.o
MODEL_CLI := $(MODEL_BUILD)/loop_measure
MODEL_TEST := $(MODEL_BUILD)/test_measure
GRO_CLI := $(MODEL_BUILD)/gro_step
GRO_TEST := $(MODEL_BUILD)/test_gro
DCO_CLI := $(MODEL_BUILD)/dco_measure
DCO_TEST := $(MODEL_BUILD)/test_oscillator
TDC_CLI := $(MODEL_BUILD)/tdc_ramp
TDC_TEST := $(MODEL_BUILD)/test_tdc
AGREEMENT_CLI := $(MODEL_BUILD)/loop_agreement
AGREEMENT_TEST := $(MODEL_BUILD)/test_agreement

# loop model around the Verilated logic
VERILATOR ?= verilator
VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)
LOGIC_SOURCES := $(sort $(wildcard $(MODEL_DIR)/../rtl/*.sv))
VERILATED_DIR := $(MODEL_BUILD)/verilated
VERILATED_LIB := $(VERILATED_DIR)/libVrovic_logic.a
VERILATED_INCLUDES := -isystem $(VERILATED_DIR) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd
LOOP_OBJECTS := $(addprefix $(MODEL_BUILD)/,fit.o blocks.o spectrum.o analysis.o logic.o loop.o sequences.o)
LOOP_LIB := $(MODEL_BUILD)/libloop.a
LOOP_CLI := $(MODEL_BUILD)/rovic_model
LOOP_TEST := $(MODEL_BUILD)/test_model
LOGIC_BENCH := $(MODEL_BUILD)/logic_bench
LOOP_LDLIBS := $(VERILATED_LIB) $(VERILATED_DIR)/libverilated.a -pthread

.PHONY: all test clean

all: $(MODEL_LIB) $(MODEL_CLI) $(MODEL_TEST) $(GRO_CLI) $(GRO_TEST) $(LOOP_CLI) $(LOOP_TEST) $(LOGIC_BENCH) $(DCO_CLI) $(DCO_TEST) $(TDC_CLI) $(TDC_TEST) $(AGREEMENT_CLI) $(AGREEMENT_TEST)

$(MODEL_BUILD):
	mkdir -p $@

$(MODEL_BUILD)/%.o: $(MODEL_DIR)/%.cpp | $(MODEL_BUILD)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_DEPFLAGS) -c $< -o $@

$(MODEL_BUILD)/%.o: $(MODEL_DIR)/tools/%.cpp | $(MODEL_BUILD)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_DEPFLAGS) -c $< -o $@

$(MODEL_BUILD)/%.o: $(MODEL_DIR)/tests/%.cpp | $(MODEL_BUILD)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_DEPFLAGS) -c $< -o $@

$(MODEL_BUILD)/%.o: $(MODEL_DIR)/bench/%.cpp | $(MODEL_BUILD)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_DEPFLAGS) -c $< -o $@

$(MODEL_LIB): $(MODEL_BUILD)/measure.o $(MODEL_BUILD)/gro.o $(MODEL_BUILD)/oscillator.o $(MODEL_BUILD)/agreement.o
	ar rcs $@ $^

# the Verilated model is built with its own make and two jobs
$(VERILATED_LIB): $(LOGIC_SOURCES) | $(MODEL_BUILD)
	rm -rf $(VERILATED_DIR)
	$(VERILATOR) --cc --build -j 2 -O2 --public-flat-rw --top-module rovic_logic -Mdir $(VERILATED_DIR) \
		-CFLAGS "-std=c++17 -O2" $(LOGIC_SOURCES)

$(MODEL_BUILD)/logic.o: $(MODEL_DIR)/logic.cpp $(VERILATED_LIB)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_DEPFLAGS) $(VERILATED_INCLUDES) -c $< -o $@

$(LOOP_LIB): $(LOOP_OBJECTS)
	ar rcs $@ $^

$(LOOP_CLI): $(MODEL_BUILD)/rovic_model.o $(MODEL_CLI_OBJ) $(LOOP_LIB) $(MODEL_LIB)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $^ $(LOOP_LDLIBS) -o $@

$(LOOP_TEST): $(MODEL_BUILD)/test_model.o $(LOOP_LIB) $(MODEL_LIB)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $^ $(LOOP_LDLIBS) -o $@

$(LOGIC_BENCH): $(MODEL_BUILD)/logic_bench.o $(LOOP_LIB) $(MODEL_LIB)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $^ $(LOOP_LDLIBS) -o $@

$(MODEL_CLI): $(MODEL_BUILD)/loop_measure.o $(MODEL_CLI_OBJ) $(MODEL_LIB)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $^ -o $@

$(MODEL_TEST): $(MODEL_BUILD)/test_measure.o $(MODEL_LIB)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $^ -o $@

$(GRO_CLI): $(MODEL_BUILD)/gro_step.o $(MODEL_CLI_OBJ) $(MODEL_LIB)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $^ -o $@

$(TDC_CLI): $(MODEL_BUILD)/tdc_ramp.o $(MODEL_CLI_OBJ) $(MODEL_LIB)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $^ -o $@

$(GRO_TEST): $(MODEL_BUILD)/test_gro.o $(MODEL_LIB)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $^ -o $@

$(DCO_CLI): $(MODEL_BUILD)/dco_measure.o $(MODEL_CLI_OBJ) $(MODEL_LIB)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $^ -o $@

$(DCO_TEST): $(MODEL_BUILD)/test_oscillator.o $(MODEL_LIB)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $^ -o $@

$(TDC_TEST): $(MODEL_BUILD)/test_tdc.o $(MODEL_LIB)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $^ -o $@

$(AGREEMENT_CLI): $(MODEL_BUILD)/loop_agreement.o $(MODEL_CLI_OBJ) $(MODEL_LIB)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $^ -o $@

$(AGREEMENT_TEST): $(MODEL_BUILD)/test_agreement.o $(MODEL_LIB)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $^ -o $@

# the tests run the command line tool, and write their files in the build folder
test: $(MODEL_CLI) $(MODEL_TEST) $(GRO_CLI) $(GRO_TEST) $(LOOP_CLI) $(LOOP_TEST) $(DCO_CLI) $(DCO_TEST) $(TDC_CLI) $(TDC_TEST) $(AGREEMENT_CLI) $(AGREEMENT_TEST)
	rm -rf $(MODEL_BUILD)/test_files
	mkdir -p $(MODEL_BUILD)/test_files
	$(MODEL_TEST) $(MODEL_CLI) $(MODEL_BUILD)/test_files
	$(GRO_TEST) $(GRO_CLI) $(MODEL_BUILD)/test_files
	$(LOOP_TEST) $(LOOP_CLI) $(MODEL_BUILD)/test_files $(MODEL_DIR)/../tests/cases/fit_tt.txt
	$(DCO_TEST) $(DCO_CLI) $(MODEL_BUILD)/test_files
	$(TDC_TEST) $(TDC_CLI) $(MODEL_BUILD)/test_files
	$(AGREEMENT_TEST) $(AGREEMENT_CLI) $(MODEL_BUILD)/test_files

clean:
	rm -rf $(MODEL_BUILD)

-include $(wildcard $(MODEL_BUILD)/*.d)
