ifndef LOGIC_LIBS
include rtl/logic.mk
endif

duty_flags = -O2 -std=c++17 -Wall -Wextra -Werror
duty_spice = -isystem /usr/local/include -L/usr/local/lib -Wl,-rpath,/usr/local/lib -lngspice
duty_logic = build/logic/tx_logic/Vtx_logic__ALL.a build/logic/tx_logic/libverilated.a

.PHONY: duty

duty: build/duty/duty build/duty/test_duty

build/duty/measure.o: benches/duty/measure.cpp benches/duty/measure.hpp
	@mkdir -p build/duty
	$(CXX) $(duty_flags) -c $< -o $@

build/duty/spice.o: benches/duty/spice.cpp benches/duty/spice.hpp
	@mkdir -p build/duty
	$(CXX) $(duty_flags) -isystem /usr/local/include -c $< -o $@

build/duty/loop.o: benches/duty/loop.cpp benches/duty/loop.hpp model/logic_port.hpp model/plant.hpp $(duty_logic)
	@mkdir -p build/duty
	$(CXX) $(duty_flags) -Imodel $(LOGIC_CXXFLAGS) -c $< -o $@

build/duty/duty.o: benches/duty/duty.cpp benches/duty/loop.hpp benches/duty/measure.hpp benches/duty/spice.hpp model/plant.hpp
	@mkdir -p build/duty
	$(CXX) $(duty_flags) -Imodel -c $< -o $@

build/duty/duty: build/duty/duty.o build/duty/loop.o build/duty/measure.o build/duty/spice.o build/logic/plant.o $(duty_logic)
	$(CXX) $(duty_flags) $(filter %.o,$^) $(LOGIC_LIBS) $(duty_spice) -o $@

build/duty/test_duty: tests/test_duty.cpp build/duty/measure.o benches/duty/measure.hpp
	$(CXX) $(duty_flags) -Ibenches/duty $< build/duty/measure.o -o $@
