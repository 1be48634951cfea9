# Elkwood-AFE build and checks
PYTHON ?= python3
CONFIG := signoff/afe.toml
CORNER ?= tt

.PHONY: all deps charts sizing plots cap_array channel sim test pytest signoff clean

all: charts sizing

# Install the Python packages the scripts import
deps:
	$(PYTHON) -c "import numpy, matplotlib, pytest" 2>/dev/null || \
	    $(PYTHON) -m pip install -q -r requirements.txt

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
cap_array:
	$(PYTHON) cells/gen_cap_array.py

# Run the whole channel at one corner and print its gain
channel: deps
	signoff sim $(CONFIG) channel --corner $(CORNER)

# Run any bench at one corner: make sim BENCH=ac CORNER=ss_cold
sim: deps
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pytest: charts
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: pytest signoff
	@echo "pending rows:"; cat signoff/pending

clean:
	rm -rf build
