CXX       ?= g++
VERILATOR ?= verilator
BUILD     := build
VERILATED := $(BUILD)/verilated
VROOT     := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
RTL       := $(wildcard ../rtl/*.sv)

CXXFLAGS  := -std=c++17 -O2 -Wall -Wextra -I. -isystem /usr/include/eigen3
VFLAGS    := -isystem $(VROOT)/include -isystem $(VROOT)/include/vltstd -I$(VERILATED)

LIBRARY   := params tuning filter loop linear runs
OBJECTS   := $(LIBRARY:%=$(BUILD)/%.o) $(BUILD)/logic_verilated.o
TESTS     := $(patsubst tests/%.cpp,$(BUILD)/tests/%.o,$(wildcard tests/*.cpp))
HEADERS   := $(wildcard *.h)

.PHONY: all test clean

all: $(BUILD)/libhoira_model.a $(BUILD)/hoira_model $(BUILD)/unit_tests

# x-initial unique lets the seed pick the power-up state
$(VERILATED)/libVhoira_ctrl.a: $(RTL)
	@mkdir -p $(BUILD)
	rm -rf $(VERILATED)
	$(VERILATOR) --cc --build -j 1 --x-assign unique --x-initial unique --top-module hoira_ctrl \
	    --Mdir $(VERILATED) -CFLAGS -O2 $(RTL) > $(BUILD)/verilator.log 2>&1 \
	    || { cat $(BUILD)/verilator.log; exit 1; }

$(BUILD)/logic_verilated.o: logic_verilated.cpp $(HEADERS) $(VERILATED)/libVhoira_ctrl.a
	$(CXX) $(CXXFLAGS) $(VFLAGS) -c $< -o $@

$(BUILD)/%.o: %.cpp $(HEADERS)
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(BUILD)/tests/%.o: tests/%.cpp tests/check.h $(HEADERS)
	@mkdir -p $(BUILD)/tests
	$(CXX) $(CXXFLAGS) -Itests -c $< -o $@

# the archive carries verilator's runtime, so link it with -pthread
$(BUILD)/libhoira_model.a: $(OBJECTS) $(VERILATED)/libVhoira_ctrl.a
	rm -f $@
	printf 'create $@\naddlib $(VERILATED)/libVhoira_ctrl.a\naddlib $(VERILATED)/libverilated.a\naddmod $(OBJECTS)\nsave\nend\n' | ar -M
	ranlib $@

$(BUILD)/hoira_model: $(BUILD)/main.o $(BUILD)/libhoira_model.a
	$(CXX) -o $@ $^ -pthread

$(BUILD)/unit_tests: $(TESTS) $(BUILD)/libhoira_model.a
	$(CXX) -o $@ $^ -pthread

test: $(BUILD)/unit_tests
	$(BUILD)/unit_tests tests

clean:
	rm -rf $(BUILD)
