PYTHON ?= python3
CONFIG := signoff/levee_strobe.toml
FREF ?= 600
CORNER ?= typical

.PHONY: setup test loop dline blocks signoff plots table clean layout layout-plot convergence model-corners flow fit-report strobe-sweep

BLOCK_BENCHES := bias_corners rx_cml cml2cmos interp_codes pfd_cp pfd_rst pfd_near cp_dc cp_ramp cp_preset vctl_monitor

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

# the whole transistor loop from the preset codes with the RTL through d_cosim, outside CI
loop: setup layout
	signoff sim $(CONFIG) whole_loop --corner $(CORNER) --at fref_mhz=$(FREF) --out build/loop/$(CORNER)_$(FREF)

dline: setup layout
	signoff sim $(CONFIG) dline --corner $(CORNER)

blocks: setup layout
	for bench in $(BLOCK_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) --out build/blocks/$(CORNER)/$$bench || exit 1; done

# the model's parameters at each corner, kept in model/corners for the loop bench's model step and the
# noise bench; the three model benches run side by side, four ngspice processes each, and signoff sim
# exits 1 on any missed row, so each corner's fresh parameters.json is what counts
MODEL_CORNERS := typical slow fast

model-corners: setup layout
	mkdir -p build
	rm -rf $(addprefix build/model/,$(MODEL_CORNERS))
	for corner in $(MODEL_CORNERS); do \
		signoff sim $(CONFIG) model --corner $$corner --out build/model/$$corner > build/model_$$corner.log 2>&1 & done; wait
	for corner in $(MODEL_CORNERS); do \
		$(PYTHON) benches/model_corners.py build/model/$$corner/spec/model/$$corner --corner $$corner || exit 1; done

# the logic through the kit's OpenROAD flow, outside signoff
flow: setup
	bash flow/run.sh build/flow

# stage-delay fit report at the three corners, with its plots
fit-report: setup layout
	$(PYTHON) benches/fit_report.py --out build/fit_report

# strobe position, DNL and INL of every interpolator code at 300 and 600 MHz, every corner
strobe-sweep: setup layout
	$(PYTHON) benches/strobe_sweep.py --report --out build/strobe_sweep

# charge of one comparison at several time steps, typical corner
convergence: setup layout
	signoff sim $(CONFIG) convergence --corner typical --out build/convergence

signoff: setup layout
	signoff run signoff/delay_line.toml
	signoff run $(CONFIG)

# preset thresholds from the stage fit at the typical corner, and the logic bench's line from the same run
table: setup layout
	signoff sim $(CONFIG) dline --corner typical --out build/table
	$(PYTHON) -m model.preset $$(ls -d build/table/spec/dline/typical* | head -n 1) --output rtl/preset_table.svh
	$(PYTHON) benches/logic/line_parameters.py $$(ls -d build/table/spec/dline/typical* | head -n 1) \
		--output benches/logic/line_parameters.json

plots: setup layout
	signoff sim $(CONFIG) whole_loop --corner typical --at fref_mhz=600 --out build/plots/loop
	$(PYTHON) plots/make_plots.py --trace $$(ls -d build/plots/loop/spec/whole_loop/typical*)/lock_trace.csv

clean:
	rm -rf build

# logic: compile check, synthesis to sg13g2_stdcell with its SPICE netlist, and the logic bench

.PHONY: rtl synth logic

rtl:
	mkdir -p build/logic
	iverilog -g2012 -Wall -I rtl -o build/logic/levee_strobe_logic.vvp rtl/*.sv

synth:
	$(PYTHON) benches/logic/synthesis.py --out build/logic

logic: setup
	$(PYTHON) benches/logic_bench.py

# block benches at the crossings of process, supply, temperature and passives, outside CI

CROSSINGS := benches/crossings.toml
CROSSING_CORNERS := slow_cold,fast_hot,slow_bcs,fast_wcs
CROSSING_BENCHES := bias_corners rx_cml cml2cmos pfd_near cp_dc vctl_monitor line dline interp_codes

.PHONY: crossings

crossings: setup layout
	for bench in $(CROSSING_BENCHES); do \
		signoff sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) -j 4 --out build/crossings/$$bench || exit 1; done

# drawn delay line: the GDS and gate report under build/layout, and the committed picture

KLAYOUT := KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz

layout:
	$(KLAYOUT) -r layout/delay_line.py

layout-plot:
	LAYOUT_PLOT=plots/delay_line_layout.png $(KLAYOUT) -r layout/delay_line.py
