# dewtap transmitter lane

PYTHON ?= python3
CORNER ?= tt_025C_1v80
CHANNEL := build/channel/channel.spice
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
LANE_RUN := build/signoff/lane.sim.lane/spec/lane/$(CORNER)

.PHONY: all deps channel corners lane test signoff plots clean

all: channel corners

deps: build/.deps

build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

channel: $(CHANNEL)

$(CHANNEL): dewtap/channel.py build/.deps
	@mkdir -p $(dir $@)
	$(PYTHON) -m dewtap.channel netlist $@

# plain-ngspice corner headers for the design benches in benches/blocks
corners: build/corners/tt_025C_1v80.spice

build/corners/tt_025C_1v80.spice: tools/corner_header.py
	$(PYTHON) tools/corner_header.py build/corners

# whole transistor lane at one corner; prints the figures and keeps the eye plot
lane: all
	signoff sim signoff/lane.toml lane --corner $(CORNER)
	cp $(LANE_RUN)/eye.png doc/plots/lane_eye_$(CORNER).png

test: all
	$(PYTHON) -m pytest -q tests

plots: build/.deps
	$(PYTHON) -m dewtap.channel plot doc/plots/channel_loss.png

signoff: all
	@for config in $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS)); do \
	  echo "== signoff run $$config"; signoff run $$config || exit $$?; \
	done

clean:
	rm -rf build
