# kilhist build and sign-off

PYTHON ?= python3
IVERILOG ?= iverilog
CONFIG := signoff/kilhist.toml
CROSSED := crossed/kilhist_crossed.toml
BENCH ?= ramp
CORNER ?= tt
REPLAY := build/equalizer_replay.vvp
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: setup replay demo closed-loop logic flow crossed-corners test bench signoff layout picture plots clean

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

# Equalization logic in Icarus: the self-checking bench around the model, then the reset test
logic: setup
	signoff sim $(CONFIG) logic --corner tt
	signoff sim $(CONFIG) reset --corner tt

# Equalization logic through the OpenROAD flow, with the routed block's violations and slacks
flow: setup
	signoff sim $(CONFIG) flow --corner tt

# Shortest bench of each block at the three crossed corners, outside CI
crossed-corners: setup
	signoff sim $(CROSSED) loop power decision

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

# doc/thresholds.png and doc/histograms.png from finished run folders, for example
# make plots THRESHOLDS=build/signoff/kilhist/spec THRESHOLDS_RUN="CI run of f2113d9" HISTOGRAMS=... HISTOGRAMS_RUN=...
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) scripts/datasheet_plots.py "$(THRESHOLDS)" "$(THRESHOLDS_RUN)" "$(HISTOGRAMS)" "$(HISTOGRAMS_RUN)"

clean:
	rm -rf build
