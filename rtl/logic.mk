ifndef logic_included
logic_included := 1

VERILATOR ?= verilator
IVERILOG ?= iverilog

logic_root := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
logic_sources := $(wildcard rtl/*.sv)
logic_options := -O3 -Wall --x-assign unique --x-initial unique --cc --top-module tx_logic
logic_make_flags := OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2
logic_flags := -O2 -std=c++17 -Wall -Wextra -Werror

# for programs that link the Verilated tx_logic (include Vtx_logic.h)
LOGIC_CXXFLAGS := -isystem build/logic/tx_logic -isystem $(logic_root)/include -isystem $(logic_root)/include/vltstd
LOGIC_LIBS := build/logic/tx_logic/Vtx_logic__ALL.a build/logic/tx_logic/libverilated.a -pthread -latomic

.PHONY: logic logic-bench logic-test logic-lint

logic: build/logic/tx_logic/Vtx_logic__ALL.a build/logic/tx_logic/libverilated.a build/logic/logic_bytes

# verilated models
build/logic/tx_logic/Vtx_logic.mk: $(logic_sources)
	@mkdir -p build/logic
	$(VERILATOR) $(logic_options) --prefix Vtx_logic --Mdir build/logic/tx_logic $(logic_sources)

build/logic/tx_logic/Vtx_logic__ALL.a build/logic/tx_logic/libverilated.a &: build/logic/tx_logic/Vtx_logic.mk
	$(MAKE) -C build/logic/tx_logic -f Vtx_logic.mk $(logic_make_flags) Vtx_logic__ALL.a libverilated.a

# a short settling wait, which the bench must see fail
build/logic/settle2/Vtx_logic_settle2.mk: $(logic_sources)
	@mkdir -p build/logic
	$(VERILATOR) $(logic_options) -GSETTLE_CYCLES=2 --prefix Vtx_logic_settle2 --Mdir build/logic/settle2 $(logic_sources)

build/logic/settle2/Vtx_logic_settle2__ALL.a: build/logic/settle2/Vtx_logic_settle2.mk
	$(MAKE) -C build/logic/settle2 -f Vtx_logic_settle2.mk $(logic_make_flags) Vtx_logic_settle2__ALL.a

# a calibration time-out shorter than one calibration
build/logic/cal_timeout/Vtx_logic_cal_timeout.mk: $(logic_sources)
	@mkdir -p build/logic
	$(VERILATOR) $(logic_options) -GCAL_TIMEOUT=400 --prefix Vtx_logic_cal_timeout --Mdir build/logic/cal_timeout $(logic_sources)

build/logic/cal_timeout/Vtx_logic_cal_timeout__ALL.a: build/logic/cal_timeout/Vtx_logic_cal_timeout.mk
	$(MAKE) -C build/logic/cal_timeout -f Vtx_logic_cal_timeout.mk $(logic_make_flags) Vtx_logic_cal_timeout__ALL.a

# programs
build/logic/plant.o: model/plant.cpp model/plant.hpp
	@mkdir -p build/logic
	$(CXX) $(logic_flags) -c $< -o $@

build/logic/logic_bytes: tests/logic/logic_bytes.cpp build/logic/tx_logic/Vtx_logic__ALL.a build/logic/tx_logic/libverilated.a
	$(CXX) $(logic_flags) $(LOGIC_CXXFLAGS) $< $(LOGIC_LIBS) -o $@

logic_variants := build/logic/settle2/Vtx_logic_settle2__ALL.a build/logic/cal_timeout/Vtx_logic_cal_timeout__ALL.a

build/logic/logic_bench: tests/logic/logic_bench.cpp tests/logic/harness.hpp model/logic_port.hpp model/plant.hpp \
		build/logic/plant.o build/logic/tx_logic/Vtx_logic__ALL.a build/logic/tx_logic/libverilated.a $(logic_variants)
	$(CXX) $(logic_flags) -Imodel -Itests/logic $(LOGIC_CXXFLAGS) -isystem build/logic/settle2 -isystem build/logic/cal_timeout \
		$< build/logic/plant.o $(logic_variants) $(LOGIC_LIBS) -o $@

build/logic/test_plant: tests/test_plant.cpp build/logic/plant.o model/plant.hpp
	$(CXX) $(logic_flags) -Imodel $< build/logic/plant.o -o $@

build/logic/reset_test.vvp: tests/logic/reset_test.sv $(logic_sources)
	@mkdir -p build/logic
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s reset_test -o $@ tests/logic/reset_test.sv $(logic_sources)

logic-bench: build/logic/logic_bench build/logic/logic_bytes build/logic/reset_test.vvp

logic-test: build/logic/test_plant
	build/logic/test_plant

# yosys's abc can hang under a long TMPDIR
logic-lint:
	$(VERILATOR) --lint-only -Wall --top-module tx_logic $(logic_sources)
	@mkdir -p build/logic
	TMPDIR=/tmp timeout 600 yosys -q -l build/logic/yosys.log -p 'read_slang $(logic_sources); hierarchy -top tx_logic; synth -top tx_logic'

endif
