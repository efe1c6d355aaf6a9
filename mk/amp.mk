# amplifier bench post program and its tests
ALL += $(BIN)/amp_post $(BIN)/test_ac_figures
TESTS += $(BIN)/test_ac_figures tests/test_rc_post.sh

$(BIN)/amp_post: meas/amp_post.cpp meas/ac_figures.cpp meas/ac_figures.h meas/culvo_meas.cpp meas/culvo_meas.h | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ meas/amp_post.cpp meas/ac_figures.cpp meas/culvo_meas.cpp

$(BIN)/test_ac_figures: tests/test_ac_figures.cpp tests/check.h meas/ac_figures.cpp meas/ac_figures.h meas/culvo_meas.cpp meas/culvo_meas.h | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ tests/test_ac_figures.cpp meas/ac_figures.cpp meas/culvo_meas.cpp
