# Elkwood-AFE build and checks
VENV := build/venv
PYTHON ?= $(VENV)/bin/python3
CONFIG := signoff/afe.toml
CORE_CONFIG := signoff/afe_core.toml
BIAS_CONFIG := signoff/afe_bias.toml
MACRO_CONFIG := signoff/afe_channel.toml
LAYOUT_CELLS := afe_core afe_bias afe_channel
CORNER ?= tt
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# pytest workers; the Icarus trim benches are the long tests and run side by side
TEST_WORKERS ?= 4

.PHONY: all deps charts sizing plots cap_array layout layout_plot datasheet_plots datasheet_benches channel sim noise_schematic test pytest signoff signoff_core signoff_bias signoff_macro signoff_channel clean

all: charts sizing layout

# Install the Python packages the scripts import into a virtual environment, so that a
# distribution's externally managed python3 is never changed
deps: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q -r requirements.txt
	touch $@

# Sweep the kit devices for the gm/ID charts
charts: build/charts/pfet_01v8.csv

build/charts/pfet_01v8.csv: sizing/charts.py | deps
	$(PYTHON) sizing/charts.py

# Turn the charts into op-amp sizes
sizing: charts
	$(PYTHON) sizing/size_opamp.py

# Redraw the committed chart pictures
plots: charts
	$(PYTHON) sizing/plot_charts.py

# Type out the capacitor array
cap_array: | deps
	$(PYTHON) cells/gen_cap_array.py

# Draw the core, the bias block and the macro, then the macro's LEF abstract.
# Magic can exit 0 after a script error, so each output must appear fresh.
layout:
	@mkdir -p build/layout
	@for cell in $(LAYOUT_CELLS); do \
	    rm -f build/layout/$$cell.gds; \
	    echo "layout: drawing $$cell with Magic"; \
	    magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl </dev/null \
	        >build/layout/$$cell.log 2>&1 || { tail -n 20 build/layout/$$cell.log; exit 1; }; \
	    test -s build/layout/$$cell.gds || { tail -n 20 build/layout/$$cell.log; \
	        echo "layout: Magic wrote no GDS for $$cell"; exit 1; }; \
	    echo "layout: wrote build/layout/$$cell.gds"; \
	done
	@rm -f build/layout/afe_channel.lef
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/macro_lef.tcl </dev/null \
	    >build/layout/macro_lef.log 2>&1 || { tail -n 20 build/layout/macro_lef.log; exit 1; }
	@test -s build/layout/afe_channel.lef || { tail -n 20 build/layout/macro_lef.log; \
	    echo "layout: Magic wrote no LEF"; exit 1; }
	@echo "layout: wrote build/layout/afe_channel.lef"

# Run the whole channel at one corner and print its gain
channel: deps layout
	signoff sim $(CONFIG) channel --corner $(CORNER)

# Run any bench at one corner: make sim BENCH=ac CORNER=ss_cold
sim: deps layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Noise of the schematic core at every corner, beside the extracted figure of signoff run
noise_schematic: deps
	signoff sim $(CONFIG) noise --schematic --out build/signoff/noise_schematic

# Datasheet figures with no row: input range, supply rejection, trim settling, DAC mismatch
datasheet_benches: deps layout
	signoff sim $(CONFIG) thd psrr trim_settle --out build/datasheet/figures
	signoff sim $(CONFIG) dac_mismatch --corner tt --samples 30 --out build/datasheet/dac_mismatch

# Redraw the committed layout pictures of the core and the whole macro
layout_plot: layout
	$(PYTHON_EXE) layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py --gds build/layout/afe_channel.gds --output doc/afe_channel_layout.png

# Redraw the datasheet curves from fresh runs at every corner
datasheet_plots: deps layout
	$(PYTHON) doc/plot_datasheet.py

pytest: charts
	$(PYTHON) -m pytest -q -n $(TEST_WORKERS) tests

# The three drawn cells and the channel are judged side by side, each log kept whole
signoff: layout
	$(MAKE) -j4 --output-sync=target signoff_core signoff_bias signoff_macro signoff_channel

signoff_channel:
	signoff run $(CONFIG)

signoff_core:
	signoff run $(CORE_CONFIG)

signoff_bias:
	signoff run $(BIAS_CONFIG)

signoff_macro:
	signoff run $(MACRO_CONFIG)

test: pytest signoff noise_schematic
	@echo "pending rows:"; cat signoff/pending

clean:
	rm -rf build
