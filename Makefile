# Python packages
# They go into a virtual environment under build/, made from the python3 on the PATH, because a
# system python3 refuses pip installs. Its bin comes first on every recipe's PATH, so the command
# benches that signoff starts as "python3 ..." run it too.
BASE_PYTHON := $(shell command -v python3)
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)

.PHONY: deps test signoff tables plots results clean layout views crossings silicon-tc iq-supply trim-yield

deps: $(VENV)/installed

$(VENV)/installed: requirements.txt
	test -n "$(BASE_PYTHON)" || { echo "no python3 on the PATH" >&2; exit 1; }
	$(BASE_PYTHON) -m venv --clear $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

test: deps
	$(PYTHON) -m pytest -q tests

# The whole monitor runs seven benches at a time while the drawn blocks' own configurations and the
# macro's run one after another, two at a time. That asks for one core more than the machine's
# eight, so that none stands idle once the drawn configurations end first. Every configuration
# runs even when another fails, and the whole monitor's report is printed once it ends.
DRAWN_CONFIGS = sentil_core sentil_refres sentil_divider sentil_comparator sentil_driver sentil_macro

signoff: deps layout views
	mkdir -p build
	status=0; \
	signoff run -j 7 signoff/sentil.toml > build/signoff_sentil.log 2>&1 & whole=$$!; \
	for config in $(DRAWN_CONFIGS); do signoff run -j 2 signoff/$$config.toml || status=1; done; \
	wait $$whole || status=1; \
	cat build/signoff_sentil.log; \
	exit $$status

# gm/ID, delay and Delta-Vth tables, committed with their generator
tables: deps
	$(PYTHON) tables/gmid.py --out tables --work build/tables

# datasheet plots, from the last sign-off run
plots: deps
	$(PYTHON) doc/plots.py

# results tables of the README and the datasheet, from the last sign-off run
results: deps
	$(PYTHON) doc/results.py --run "$(RUN)"

# drawn blocks, written to build/gds
# The macro comes last, since its script reads the blocks' GDS.
LAYOUTS = sentil_core sentil_refres sentil_divider sentil_comparator sentil_driver sentil

layout: deps
	for block in $(LAYOUTS); do $(PYTHON) layout/$$block.py --out build/gds/$$block.gds || exit 1; done

# LEF, Liberty and Verilog views of the macro, from its layout and the schematic netlists
views: layout
	$(PYTHON) layout/views.py --gds build/gds/sentil.gds --netlist netlist --out build/views

# shortest benches at the crossings of the specification's ranges, run outside CI
crossings: deps layout
	$(PYTHON) benches/crossings.py

# reference and trimmed threshold with the kit's resistor TC, run outside CI
silicon-tc: deps
	$(PYTHON) benches/silicon_tc.py

# supply current against VDD at three corners, run outside CI
iq-supply: deps layout
	$(PYTHON) benches/iq_supply.py

# trim yield and trim codes over 10,000 draws through the model, run outside CI
# Sign-off takes the model's mismatch samples at tt only, so the other two corners are simulated
# here, one after the other, since each signoff sim of a bench empties that bench's folder.
TRIM_YIELD = build/trim_yield
SAMPLES_SIM = build/signoff/sentil.sim.model_samples/spec/model_samples

trim-yield: deps layout
	test -f build/signoff/sentil/spec/model_samples/tt/parameters.json || { echo "run make signoff first" >&2; exit 1; }
	mkdir -p $(TRIM_YIELD)/tt
	cp build/signoff/sentil/spec/model_samples/tt/parameters.json $(TRIM_YIELD)/tt/
	for corner in ss_cold ff_hot; do \
		signoff sim signoff/sentil.toml model_samples --corner $$corner || exit 1; \
		mkdir -p $(TRIM_YIELD)/$$corner; \
		cp $(SAMPLES_SIM)/$$corner/parameters.json $(TRIM_YIELD)/$$corner/ || exit 1; \
	done
	$(PYTHON) benches/trim_yield.py --parameters $(TRIM_YIELD)

clean:
	rm -rf build
