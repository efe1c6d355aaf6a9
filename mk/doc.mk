# the datasheet's table of specification rows, from the values of a CI run

ALL += $(BIN)/ci_rows $(BIN)/test_ci_rows
TESTS += $(BIN)/test_ci_rows

.PHONY: ci-rows

$(BIN)/ci_rows: doc/tools/ci_rows_main.cpp doc/tools/ci_rows.cpp doc/tools/ci_rows.h | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ doc/tools/ci_rows_main.cpp doc/tools/ci_rows.cpp

$(BIN)/test_ci_rows: tests/test_ci_rows.cpp tests/check.h doc/tools/ci_rows.cpp doc/tools/ci_rows.h | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ tests/test_ci_rows.cpp doc/tools/ci_rows.cpp

# after make check on the commit named, e.g. make ci-rows COMMIT=abc1234
ci-rows: $(BIN)/ci_rows
	@test -n "$(COMMIT)" || { echo "ci-rows: name the commit of the CI run, COMMIT=..."; exit 1; }
	$(BIN)/ci_rows build/signoff/culvo/spec/values.csv $(COMMIT) doc/ci_rows.rst
