# IBIS file of the DQ and RDQS pins, and the bench that drives the channel from it
IBIS_TABLES := ibis/ibis_tables.cpp ibis/ibis_runs.cpp ibis/ibis_file.cpp meas/culvo_meas.cpp
IBIS_DRIVE := ibis/ibis_drive.cpp ibis/ibis_tables.cpp meas/culvo_meas.cpp
IBIS_HEADERS := $(wildcard ibis/*.h) meas/culvo_meas.h
IBIS_CIRCUITS := circuits/culvo_drv.sp circuits/culvo_pad.sp circuits/culvo_amp_in.sp

.PHONY: ibis

# signoff's rebuilt check holds the committed ibis/culvo.ibs equal to this one, so `make all`
# writes it (three ngspice runs, about 30 CPU s)
ALL += $(BIN)/culvo_ibis $(BIN)/ibis_eye $(BIN)/test_ibis build/ibis/culvo.ibs
TESTS += $(BIN)/test_ibis tests/test_ibis_parse.sh

$(BIN)/culvo_ibis: ibis/culvo_ibis.cpp $(IBIS_TABLES) $(IBIS_HEADERS) | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ ibis/culvo_ibis.cpp $(IBIS_TABLES)

$(BIN)/ibis_eye: ibis/ibis_eye.cpp $(IBIS_DRIVE) $(IBIS_HEADERS) | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ ibis/ibis_eye.cpp $(IBIS_DRIVE)

$(BIN)/test_ibis: tests/test_ibis.cpp tests/check.h $(IBIS_TABLES) ibis/ibis_drive.cpp $(IBIS_HEADERS) | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ tests/test_ibis.cpp $(IBIS_TABLES) ibis/ibis_drive.cpp

build/ibis/culvo.ibs: $(BIN)/culvo_ibis $(IBIS_CIRCUITS)
	mkdir -p build/ibis
	$(BIN)/culvo_ibis --out $@.new --dir build/ibis/runs
	mv $@.new $@

# the committed view, from a fresh build
ibis: build/ibis/culvo.ibs
	cp build/ibis/culvo.ibs ibis/culvo.ibs
