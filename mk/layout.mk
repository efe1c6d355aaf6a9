# drawn read amplifier: Magic writes the GDS into build/layout; KLayout draws the committed PNG
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png

# signoff/culvo_amp.toml judges this GDS, so `make all` draws it
ALL += build/layout/culvo_amp.gds

layout: build/layout/culvo_amp.gds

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
