# Bit-by-bit model around the Verilated logic, and its unit tests
MODEL_DIR := build/model
MODEL_SOURCES := model/culvo_model.cpp model/training.cpp model/analog.cpp model/eyes.cpp model/block_runs.cpp \
  model/figures.cpp model/run_cache.cpp model/outcome.cpp meas/culvo_meas.cpp meas/decision_deck.cpp
MODEL_HEADERS := $(wildcard model/*.h) meas/culvo_meas.h meas/decision_deck.h
MODEL_RTL := $(sort $(wildcard rtl/*.sv))
MODEL_UNITS := model/analog.cpp model/eyes.cpp model/block_runs.cpp model/figures.cpp model/run_cache.cpp model/outcome.cpp \
  meas/culvo_meas.cpp meas/decision_deck.cpp

ALL += $(BIN)/culvo_model $(BIN)/test_model
TESTS += $(BIN)/test_model

$(MODEL_DIR)/Vculvo_phy: $(MODEL_RTL) $(MODEL_SOURCES) $(MODEL_HEADERS)
	mkdir -p $(MODEL_DIR)
	verilator --cc --exe --build -j 2 -O3 --top-module culvo_phy -Mdir $(MODEL_DIR) -o Vculvo_phy \
	  -CFLAGS "-std=c++17 -O2" -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2" \
	  $(MODEL_RTL) $(addprefix $(CURDIR)/,$(MODEL_SOURCES))

$(BIN)/culvo_model: $(MODEL_DIR)/Vculvo_phy | $(BIN)
	cp $< $@.new && mv $@.new $@

$(BIN)/test_model: tests/test_model.cpp tests/check.h $(MODEL_UNITS) $(MODEL_HEADERS) | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ tests/test_model.cpp $(MODEL_UNITS)
