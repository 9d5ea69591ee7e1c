PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt

RTL = rtl/startup_ctrl.sv rtl/startup_ctrl_cosim.sv

.PHONY: all build netlists test convert wake wake-worst signoff clean

all: build

build: build/rtl/startup_ctrl.vvp netlists

build/rtl/startup_ctrl.vvp: $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -s startup_ctrl_cosim -o $@ $(RTL)

# the generators type out the committed netlists again, and sign-off compares the two
netlists:
	mkdir -p build/netlists
	$(PYTHON) scripts/gen_cdac.py build/netlists/wancal_cdac.spice
	$(PYTHON) scripts/gen_sar.py build/netlists

test: build
	$(PYTHON) -m pytest -q tests

convert: build
	$(SIGNOFF) sim signoff/wancal.toml convert --corner $(CORNER)

wake: build
	$(SIGNOFF) sim signoff/wancal.toml wake --corner $(CORNER) --samples 0

# enable placed so that READY lands just after a rising edge of CLK
wake-worst: build
	$(PYTHON) scripts/wake_worst.py $(CORNER)

signoff: build
	$(SIGNOFF) run signoff/wancal.toml

clean:
	rm -rf build
