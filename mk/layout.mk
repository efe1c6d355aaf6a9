# drawn read amplifier: Magic writes the GDS into build/layout; KLayout draws the committed PNG
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png

# signoff/culvo_amp.toml judges this GDS and simulates the extracted netlist, so `make all`
# draws and extracts it
ALL += build/layout/culvo_amp.gds build/layout/culvo_amp.spice $(BIN)/test_fingers
TESTS += $(BIN)/test_fingers

layout: build/layout/culvo_amp.gds build/layout/culvo_amp.spice

$(BIN)/merge_fingers: layout/merge_fingers.cpp layout/fingers.cpp layout/fingers.h | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ layout/merge_fingers.cpp layout/fingers.cpp

$(BIN)/test_fingers: tests/test_fingers.cpp tests/check.h layout/fingers.cpp layout/fingers.h | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ tests/test_fingers.cpp layout/fingers.cpp

# Magic's flat extraction, written beside the GDS, with its fingers folded into m
build/layout/culvo_amp.spice: build/layout/culvo_amp.gds $(BIN)/merge_fingers circuits/culvo_amp.sp
	$(BIN)/merge_fingers build/layout/culvo_amp_magic.spice circuits/culvo_amp.sp culvo_amp $@

# Magic's own DRC runs at the end of the script. A GDS with errors is renamed, so
# that the next make draws it again.
build/layout/culvo_amp.gds: layout/culvo_amp.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/culvo_amp.tcl > magic.log 2>&1
	@grep -E '^DRC|^WHY' build/layout/magic.log
	@grep -q '^DRC 0$$' build/layout/magic.log || \
	  { mv build/layout/culvo_amp.gds build/layout/culvo_amp_drc_errors.gds; exit 1; }

layout-png: build/layout/culvo_amp.gds
	$(PYTHON_EXE) scripts/layout_png.py build/layout/culvo_amp.gds doc/plots/culvo_amp_layout.png 400
