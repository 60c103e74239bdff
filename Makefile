# kilhist build and sign-off

PYTHON ?= python3
IVERILOG ?= iverilog
CONFIG := signoff/kilhist.toml
BENCH ?= ramp
CORNER ?= tt
COSIM := build/equalizer_cosim.vvp

.PHONY: setup cosim demo test bench signoff clean

# Python packages that the measurements and tests import
setup: cosim
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest

cosim: $(COSIM)

# Compile the equalizer and its d_cosim wrapper for the ivlng shim
$(COSIM): rtl/equalizer.sv rtl/equalizer_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s equalizer_cosim -o $@ $^

# Closed loop at typical, with the code histogram before and after equalization
demo: setup
	signoff sim $(CONFIG) equalize --corner tt

test: setup
	$(PYTHON) -m pytest -v

bench: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: setup
	signoff run $(CONFIG)

clean:
	rm -rf build
