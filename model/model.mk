model_flags = -O2 -std=c++17 -Wall -Wextra -Werror
model_headers = model/waveform.hpp model/eye.hpp
model_objects = build/model/waveform.o build/model/eye.o

.PHONY: model test-model

model: build/model/lane_measure

build/model/%.o: model/%.cpp $(model_headers)
	@mkdir -p build/model
	$(CXX) $(model_flags) -c $< -o $@

build/model/lane_measure: build/model/lane_measure.o $(model_objects)
	$(CXX) $(model_flags) $^ -o $@

build/model/test_eye: tests/test_eye.cpp $(model_objects) $(model_headers)
	@mkdir -p build/model
	$(CXX) $(model_flags) -Imodel tests/test_eye.cpp $(model_objects) -o $@

test-model: build/model/test_eye build/model/lane_measure
	@mkdir -p build/model/scratch
	build/model/test_eye tests/cases build/model/scratch build/model/lane_measure
