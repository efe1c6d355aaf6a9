# Culvo build, tests and sign-off
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Werror
BIN := build/bin
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
JOBS ?= $(shell nproc)

.PHONY: all check test signoff lane bringup sweep-codes block-timing plots clean

# each part adds its programs to ALL and its test commands to TESTS
ALL := $(BIN)/culvo_lane $(BIN)/eye_dump $(BIN)/test_meas $(BIN)/channel_ifft
TESTS := $(BIN)/test_meas $(BIN)/channel_ifft tests/test_drawn_in_slice.sh
include $(sort $(wildcard mk/*.mk))

all: $(ALL)

$(BIN):
	mkdir -p $@

$(BIN)/culvo_lane: lane/culvo_lane.cpp lane/lane_deck.cpp lane/lane_deck.h meas/culvo_meas.cpp meas/culvo_meas.h meas/decision_deck.cpp meas/decision_deck.h | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ lane/culvo_lane.cpp lane/lane_deck.cpp meas/culvo_meas.cpp meas/decision_deck.cpp

$(BIN)/eye_dump: lane/eye_dump.cpp lane/lane_deck.h meas/culvo_meas.cpp meas/culvo_meas.h | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ lane/eye_dump.cpp meas/culvo_meas.cpp

$(BIN)/test_meas: tests/test_meas.cpp tests/check.h meas/culvo_meas.cpp meas/culvo_meas.h | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ tests/test_meas.cpp meas/culvo_meas.cpp

$(BIN)/channel_ifft: tests/channel_ifft.cpp | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ tests/channel_ifft.cpp

# unit tests, then every sign-off configuration
check: test signoff

test: all
	@set -e; for command in $(TESTS); do echo "== $$command"; $$command; done

# signoff labels a value schematic while any cell of its bench is, so the slice's runs are read for
# the drawn amplifier afterwards
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || status=1; done; \
	  scripts/drawn_in_slice.sh || status=1; exit $$status

# the whole transistor lane at one corner
# signoff sim exits non-zero while the bench's model rows print nothing, so its row lines are the verdict here
lane: $(BIN)/culvo_lane
	-signoff sim signoff/culvo.toml lane --corner $(CORNER)

# the same decks on behavioural blocks and 4 words, a quick check of the benches only
bringup: $(BIN)/culvo_lane
	mkdir -p build/bringup
	printf '* bring-up corner\n.lib %s/sky130A/libs.tech/combined/sky130.lib.spice tt\n.param vdd=1.8\n.temp 27\n' \
	  "$$PDK_ROOT" > build/bringup/header.sp
	$(BIN)/culvo_lane --header build/bringup/header.sp --netlist bringup/culvo_behav.sp \
	  --dir build/bringup/run --codes bringup/codes.txt --words 4

# fixed codes for the lane, from a read sweep over the coarse taps (writes lane/codes.txt)
sweep-codes: $(BIN)/culvo_lane
	signoff sim signoff/culvo.toml lane_sweep --corner $(CORNER) | tee build/sweep_$(CORNER).log
	scripts/record_codes.sh build/signoff/culvo.sim.lane_sweep/spec/lane_sweep/$(CORNER)/command.log $(CORNER)

# review findings DR-2 and DR-9 at the slow and fast corners, recorded in runs/
block-timing:
	mkdir -p runs
	signoff sim signoff/culvo.toml des_timing --corner tt,ss_hot,ss_cold,ff_cold,ff_hot | tee runs/des_timing.txt
	signoff sim signoff/culvo.toml ser_timing --corner tt,ss_hot,ss_cold,ff_cold,ff_hot | tee runs/ser_timing.txt

# committed plots (needs gnuplot): the channel from a fresh AC run, and the eye, training trace and
# margin scan from the last `make lane` at CORNER
LANE_RUN := build/signoff/culvo.sim.lane/spec/lane/$(CORNER)
plots: $(BIN)/eye_dump
	mkdir -p build/plots
	ngspice -b -D channel_out=build/plots/s21.txt tests/cases/channel_ac.sp > build/plots/s21.log
	gnuplot -e "data='build/plots/s21.txt'; out='doc/plots/channel_loss.png'" scripts/plot_channel.gp
	scripts/lane_plots.sh $(LANE_RUN) $(CORNER)

clean:
	rm -rf build
