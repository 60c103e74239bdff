# kilhist build and sign-off

PYTHON ?= python3
IVERILOG ?= iverilog
CONFIG := signoff/kilhist.toml
BENCH ?= ramp
CORNER ?= tt
REPLAY := build/equalizer_replay.vvp
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: setup replay demo closed-loop flow test bench signoff layout picture clean

# Python packages that the measurements and tests import
setup: replay
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

replay: $(REPLAY)

# Compile the equalizer and the replay program of the equalize bench
$(REPLAY): rtl/equalizer.sv benches/lib/equalizer_replay.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s equalizer_replay -o $@ $^

# Model of the bank at typical, with the Gaussian input's code histogram before and after equalization
demo: setup
	signoff sim $(CONFIG) entropy --corner tt
	@grep -h "gaussian histogram" build/signoff/kilhist.sim.entropy/spec/entropy/tt/command.log

# Closed loop on transistors at typical, about an hour
closed-loop: setup
	signoff sim $(CONFIG) equalize --corner tt
	@grep -h histogram build/signoff/kilhist.sim.equalize/spec/equalize/tt/post.log

# Equalization logic through the OpenROAD flow, with the routed block's violations and slacks
flow: setup
	signoff sim $(CONFIG) flow --corner tt

test: setup
	$(PYTHON) -m pytest -v

bench: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: setup
	signoff run $(CONFIG)

# Slice layout
layout:
	@mkdir -p build/layout
	$(LAYOUT_PYTHON) layout/slice.py build/layout/slice.gds

# doc/slice_layout.png, drawn by KLayout's LayoutView from the layout
picture: layout
	$(LAYOUT_PYTHON) layout/picture.py build/layout/slice.gds doc/slice_layout.png

clean:
	rm -rf build
