# logic through the stock OpenROAD flow; the flow bench runs flow/run.sh

ALL += $(BIN)/flow_figures $(BIN)/test_flow_reports
TESTS += $(BIN)/test_flow_reports

.PHONY: flow

FLOW_READERS := flow/flow_reports.cpp flow/flow_reports.h

$(BIN)/flow_figures: flow/flow_figures.cpp $(FLOW_READERS) | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ flow/flow_figures.cpp flow/flow_reports.cpp

$(BIN)/test_flow_reports: tests/test_flow_reports.cpp tests/check.h $(FLOW_READERS) | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ tests/test_flow_reports.cpp flow/flow_reports.cpp

# a fresh run into build/flow, three threads
flow: $(BIN)/flow_figures
	flow/run.sh
