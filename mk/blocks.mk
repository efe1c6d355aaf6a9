# block bench post program and its tests

# keep `make` alone building everything, whatever rule an included part defines first
.DEFAULT_GOAL := all

ALL += $(BIN)/bench_post $(BIN)/test_bench_figures
TESTS += $(BIN)/test_bench_figures

BENCH_FIGURES := meas/bench_figures.cpp meas/culvo_meas.cpp
BENCH_HEADERS := meas/bench_figures.h meas/culvo_meas.h

$(BIN)/bench_post: meas/bench_post.cpp $(BENCH_FIGURES) $(BENCH_HEADERS) | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ meas/bench_post.cpp $(BENCH_FIGURES)

$(BIN)/test_bench_figures: tests/test_bench_figures.cpp tests/check.h $(BENCH_FIGURES) $(BENCH_HEADERS) | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ tests/test_bench_figures.cpp $(BENCH_FIGURES)

# des_timing prints its figures through the post program
block-timing: $(BIN)/bench_post
