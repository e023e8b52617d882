# Orgalow: build, tests and runs

CORNER ?= tt
BUILD := build/cmake
BIN := $(BUILD)/bin
JOBS ?= $(shell nproc)

export SPICE_USERINIT_DIR ?= $(CURDIR)/spice

.PHONY: all build test lane lane-standin channel tables model train margin lint synth reset layout clean

all: build

build:
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD) -j $(JOBS)

# unit tests, then the whole sign-off
# The drawn AF-CTLE's configuration runs beside the main one, and its log follows.
test: build layout
	cd $(BUILD) && ctest -j $(JOBS) --output-on-failure
	signoff run signoff/afctle.toml > build/afctle-signoff.log 2>&1 & drawn=$$!; \
	signoff run signoff/orgalow.toml; main=$$?; \
	wait $$drawn; drawn=$$?; \
	echo; cat build/afctle-signoff.log; \
	[ $$main -eq 0 ] && [ $$drawn -eq 0 ]

# the model bench, then the whole lane on transistors at DQ0's trained codes, at one corner
lane: build
	signoff sim signoff/orgalow.toml lane --corner $(CORNER) --samples 0

# link model at one corner: block characterisation, ZQ and read training in the logic, figures
MODEL_RUN := build/signoff/orgalow.sim.model/spec/model/$(CORNER)
model: build
	signoff sim signoff/orgalow.toml model --corner $(CORNER) --samples 0

# the codes that the logic trains on the model at one corner
# A missed model row makes signoff sim exit non-zero, which must not hide the codes, so the
# run is judged complete by the bench's last figure instead.
train: build
	mkdir -p build/train
	-signoff sim signoff/orgalow.toml model --corner $(CORNER) --samples 0 > build/train/model-$(CORNER).log
	grep -q '^training_cpu_s = ' $(MODEL_RUN)/command.log
	sed -n '/^ZQ in the logic/p; /^training in the logic/,/^  7 /p' $(MODEL_RUN)/command.log

# the model's margin scan, and its bathtub and training trace drawn into doc/plots (needs gnuplot)
margin: build
	mkdir -p build/train
	-signoff sim signoff/orgalow.toml model --corner $(CORNER) --samples 0 > build/train/model-$(CORNER).log
	grep -q '^training_cpu_s = ' $(MODEL_RUN)/command.log
	sed -n '/^margin scan/,/^$$/p' $(MODEL_RUN)/command.log
	gnuplot -e "data='$(MODEL_RUN)/bathtub.csv'; output='doc/plots/bathtub_$(CORNER).png'; corner='$(CORNER)'" doc/plots/bathtub.gp
	gnuplot -e "data='$(MODEL_RUN)/training.csv'; codes='$(MODEL_RUN)/training_codes.csv'; output='doc/plots/training_$(CORNER).png'; corner='$(CORNER)'" doc/plots/training.gp

# whole lane on the behavioural stand-ins, at tt, with its inputs from benches/lane/standin-inputs.txt
lane-standin: build
	$(BIN)/orgalow_lane --work build/lane/standin-tt

# channel model from its generator, its check, and its loss plot in doc/
channel: build
	$(BIN)/channel_gen channel/channel.spice
	$(BIN)/channel_check build/channel/plot channel/channel.spice
	gnuplot doc/plots/channel_loss.gp

# gm/ID and delay tables in doc/tables
tables: build
	$(BIN)/orgalow_tables build/tables doc/tables

# logic: Verilator lint, Yosys mapping to sky130_fd_sc_hd (TMPDIR short for yosys-abc), Icarus reset test
lint:
	verilator --lint-only -Wall --top-module orgalow_top $(sort $(wildcard rtl/*.sv))

synth:
	mkdir -p build/synth
	cd build/synth && TMPDIR=/tmp yosys -q -l synth.log -c ../../rtl/synth.tcl
	grep -E "cells$$|Chip area" build/synth/synth_stat.txt

reset: build
	$(BIN)/orgalow_reset --work build/reset

# drawn AF-CTLE, build/gds/afctle.gds (needs gdstk); judged by signoff/afctle.toml
layout:
	python3 layout/afctle.py build/gds/afctle.gds

clean:
	rm -rf build
