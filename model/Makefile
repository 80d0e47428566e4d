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
TDC_CLI := $(MODEL_BUILD)/tdc_ramp
TDC_TEST := $(MODEL_BUILD)/test_tdc

.PHONY: all test clean

all: $(MODEL_LIB) $(MODEL_CLI) $(MODEL_TEST) $(GRO_CLI) $(GRO_TEST) $(TDC_CLI) $(TDC_TEST)

$(MODEL_BUILD):
	mkdir -p $@

$(MODEL_BUILD)/%.o: $(MODEL_DIR)/%.cpp | $(MODEL_BUILD)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_DEPFLAGS) -c $< -o $@

$(MODEL_BUILD)/%.o: $(MODEL_DIR)/tools/%.cpp | $(MODEL_BUILD)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_DEPFLAGS) -c $< -o $@

$(MODEL_BUILD)/%.o: $(MODEL_DIR)/tests/%.cpp | $(MODEL_BUILD)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_DEPFLAGS) -c $< -o $@

$(MODEL_LIB): $(MODEL_BUILD)/measure.o $(MODEL_BUILD)/gro.o
	ar rcs $@ $^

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

$(TDC_TEST): $(MODEL_BUILD)/test_tdc.o $(MODEL_LIB)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $^ -o $@

# the tests run the command line tool, and write their files in the build folder
test: $(MODEL_CLI) $(MODEL_TEST) $(GRO_CLI) $(GRO_TEST) $(TDC_CLI) $(TDC_TEST)
	rm -rf $(MODEL_BUILD)/test_files
	mkdir -p $(MODEL_BUILD)/test_files
	$(MODEL_TEST) $(MODEL_CLI) $(MODEL_BUILD)/test_files
	$(GRO_TEST) $(GRO_CLI) $(MODEL_BUILD)/test_files
	$(TDC_TEST) $(TDC_CLI) $(MODEL_BUILD)/test_files

clean:
	rm -rf $(MODEL_BUILD)

-include $(wildcard $(MODEL_BUILD)/*.d)
