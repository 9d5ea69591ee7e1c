PYTHON ?= python3
# KLayout's Python, with the klayout module and the kit's PCells
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CORNER ?= tt

RTL = rtl/startup_ctrl.sv rtl/startup_ctrl_cosim.sv

.PHONY: all build netlists layout deps test charge convert wake wake-worst overrun supply crossings plots datasheet-table signoff clean model flow wake-gates

all: build

build: build/rtl/startup_ctrl.vvp netlists layout

build/rtl/startup_ctrl.vvp: $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -s startup_ctrl_cosim -o $@ $(RTL)

# the generators type out the committed netlists again, and sign-off compares the two.
# The controller's comes from its routed netlist, so the OpenROAD flow runs here, once for
# each change of its sources
netlists: build/netlists/spice/startup_ctrl.spice
	mkdir -p build/netlists/spice
	$(PYTHON) scripts/gen_array.py build/netlists/spice/wancal_array.spice
	$(PYTHON) scripts/gen_sar.py --quiet --out build/netlists --sdf build/sar/wancal_sar_cells.sdf

build/netlists/spice/startup_ctrl.spice: rtl/startup_ctrl.sv $(wildcard flow/startup_ctrl/*) scripts/flow_ctrl.sh scripts/gen_ctrl.py
	mkdir -p build/netlists/spice
	scripts/flow_ctrl.sh build/netlists/flow > build/netlists/flow.log 2>&1 || { tail -20 build/netlists/flow.log; exit 1; }
	$(PYTHON) scripts/gen_ctrl.py build/netlists/flow $@

layout: build/gds/wancal_array.gds build/gds/wancal_comparator.gds build/gds/wancal_bootstrap.gds build/extracted/wancal_bootstrap.spice

build/gds/wancal_array.gds: scripts/layout_array.py wancal/layout.py wancal/placement.py spice/wancal_array.spice
	mkdir -p $(dir $@)
	$(KLAYOUT_PYTHON) scripts/layout_array.py $@

build/gds/wancal_comparator.gds: scripts/layout_comparator.py wancal/layout.py spice/wancal_comparator.spice
	mkdir -p $(dir $@)
	$(KLAYOUT_PYTHON) scripts/layout_comparator.py $@

# the reference charge of a conversion, estimated from the extracted array's capacitances
charge: build/gds/wancal_array.gds
	$(SIGNOFF) extract signoff/wancal_array.toml wancal_array
	$(PYTHON) -m wancal.charge build/extracted/wancal_array.spice

doc/wancal_array.png: build/gds/wancal_array.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@

build/gds/wancal_bootstrap.gds: scripts/layout_bootstrap.py wancal/layout.py spice/wancal_bootstrap.spice
	mkdir -p $(dir $@)
	$(KLAYOUT_PYTHON) scripts/layout_bootstrap.py $@

# Magic holds no isolbox, so the switch's netlist is Magic's with the drawn isolbox put back in
build/extracted/wancal_bootstrap.spice: build/gds/wancal_bootstrap.gds scripts/extract_bootstrap.py wancal/layout.py spice/wancal_bootstrap.spice
	mkdir -p $(dir $@)
	$(KLAYOUT_PYTHON) scripts/extract_bootstrap.py $< $@

doc/wancal_bootstrap.png: build/gds/wancal_bootstrap.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@

doc/wancal_comparator.png: build/gds/wancal_comparator.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@

# the datasheet's plots, each from its own signoff sim run (PLOTS=trim for one of them)
PLOTS ?= trim wake model
plots: build doc/wancal_array.png
	$(PYTHON) scripts/plots.py $(PLOTS)

# the table of electrical characteristics from the values of a sign-off run, for example
# make datasheet-table RUN="CI run of commit 210936e" SIGNOFF_OUT=../ci-clone/build/signoff
SIGNOFF_OUT ?= build/signoff
datasheet-table:
	$(PYTHON) scripts/datasheet_table.py --run "$(RUN)" --out doc/datasheet_table.rst \
	  --table signoff/wancal.toml $(SIGNOFF_OUT)/wancal/spec/values.csv \
	  --table signoff/wancal_array.toml $(SIGNOFF_OUT)/wancal_array/spec/values.csv \
	  --table signoff/wancal_comparator.toml $(SIGNOFF_OUT)/wancal_comparator/spec/values.csv \
	  --table signoff/wancal_bootstrap.toml $(SIGNOFF_OUT)/wancal_bootstrap/spec/values.csv

KIT_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

# the python packages that the tests and benches import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps build
	$(PYTHON) -m pytest -q tests
	iverilog -g2012 -gspecify -DSDF_FILE='"build/sar/wancal_sar_cells.sdf"' -o build/sar/tb_sar \
	  tests/sar/tb_sar.v rtl/wancal_sar_cells.v $(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v
	vvp -n build/sar/tb_sar
	$(PYTHON) -m wancal.benches.ctrl | tee build/ctrl.log
	grep -qx "failures = 0" build/ctrl.log && grep -qx "unknown_outputs = 0" build/ctrl.log

convert: build
	$(SIGNOFF) sim signoff/wancal.toml convert --corner $(CORNER)

# the model's linearity and tone at CORNER over five mismatch samples
model: build
	$(SIGNOFF) sim signoff/wancal.toml model --corner $(CORNER) --samples 5

# the controller through the stock OpenROAD flow, with its slack and route figures
flow: build
	$(SIGNOFF) sim signoff/wancal.toml flow

wake: build
	$(SIGNOFF) sim signoff/wancal.toml wake --corner $(CORNER) --samples 0

# enable placed so that READY lands just after a rising edge of CLK
wake-worst: build
	$(PYTHON) scripts/wake_worst.py $(CORNER)

# the wake bench with the routed gate-level controller on VDDL in place of d_cosim
wake-gates: build
	$(SIGNOFF) sim signoff/wancal.toml wake_gates --corner $(CORNER) --samples 0

# CLK stepped through the end of the tenth decision at tt and ss_cold, outside CI
overrun: build
	$(PYTHON) scripts/overrun.py tt ss_cold

# logic supply at wake and during one conversion of the SAR logic, at the corners that bound it
supply: build
	for corner in tt ss_cold ff; do $(SIGNOFF) sim signoff/wancal.toml sar --corner $$corner || exit 1; done

# each block's shortest bench at the crossings of the ranges, outside CI, two runs at a time
CROSSINGS = slow_cold,fast_hot_low,ss_bcs,ff_wcs
crossings: build
	$(SIGNOFF) sim benches/crossings.toml comparator bootstrap delay bias cdac sar --corner $(CROSSINGS) --samples 0 -j 2

signoff: build
	$(SIGNOFF) run signoff/wancal.toml

clean:
	rm -rf build
