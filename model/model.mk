ifndef LOGIC_LIBS
include rtl/logic.mk
endif

model_flags = -O2 -std=c++17 -Wall -Wextra -Werror
model_headers = model/waveform.hpp model/eye.hpp model/text.hpp
model_objects = build/model/waveform.o build/model/eye.o
link_headers = $(model_headers) model/link.hpp model/estimate.hpp model/plant.hpp model/training.hpp
link_objects = build/model/link.o build/model/estimate.o $(model_objects) build/logic/plant.o
logic_archives = build/logic/tx_logic/Vtx_logic__ALL.a build/logic/tx_logic/libverilated.a

.PHONY: model test-model

model: build/model/lane_measure build/model/link

build/model/%.o: model/%.cpp $(link_headers)
	@mkdir -p build/model
	$(CXX) $(model_flags) -c $< -o $@

build/model/lane_measure: build/model/lane_measure.o $(model_objects)
	$(CXX) $(model_flags) $^ -o $@

# the link model around the Verilated logic
build/model/training.o: model/training.cpp model/training.hpp model/logic_port.hpp model/plant.hpp $(logic_archives)
	@mkdir -p build/model
	$(CXX) $(model_flags) $(LOGIC_CXXFLAGS) -c $< -o $@

build/model/link: build/model/link_main.o build/model/training.o $(link_objects) $(logic_archives)
	$(CXX) $(model_flags) build/model/link_main.o build/model/training.o $(link_objects) $(LOGIC_LIBS) -o $@

# tests
build/model/test_eye: tests/test_eye.cpp tests/tally.hpp $(model_objects) $(model_headers)
	@mkdir -p build/model
	$(CXX) $(model_flags) -Imodel tests/test_eye.cpp $(model_objects) -o $@

build/model/test_model: tests/test_model.cpp tests/tally.hpp $(link_objects) $(link_headers)
	@mkdir -p build/model
	$(CXX) $(model_flags) -Imodel tests/test_model.cpp $(link_objects) -o $@

test-model: build/model/test_eye build/model/lane_measure build/model/test_model build/model/link
	@mkdir -p build/model/scratch
	build/model/test_eye tests/cases build/model/scratch build/model/lane_measure
	build/model/test_model tests/cases build/model/scratch build/model/link
	python3 tests/test_model.py
