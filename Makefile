PYTHON ?= python3

.PHONY: deps test signoff tables plots results clean layout crossings silicon-tc iq-supply trim-yield

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

# both configurations run even when the first fails
signoff: deps layout
	status=0; \
	signoff run signoff/sentil.toml || status=1; \
	signoff run signoff/sentil_core.toml || status=1; \
	exit $$status

# gm/ID, delay and Delta-Vth tables, committed with their generator
tables: deps
	$(PYTHON) tables/gmid.py --out tables --work build/tables

# datasheet plots, from the last sign-off run
plots: deps
	$(PYTHON) doc/plots.py

# results tables of the README and the datasheet, from the last sign-off run
results:
	$(PYTHON) doc/results.py --run "$(RUN)"

# drawn blocks, written to build/gds
layout: deps
	$(PYTHON) layout/sentil_core.py --out build/gds/sentil_core.gds

# shortest benches at the crossings of the specification's ranges, run outside CI
crossings: deps layout
	$(PYTHON) benches/crossings.py

# reference and trimmed threshold with the kit's resistor TC, run outside CI
silicon-tc: deps
	$(PYTHON) benches/silicon_tc.py

# supply current against VDD at three corners, run outside CI
iq-supply: deps layout
	$(PYTHON) benches/iq_supply.py

# trim yield and trim codes over 10,000 draws through the model, from the last sign-off run's
# model parameters, run outside CI
trim-yield: deps
	$(PYTHON) benches/trim_yield.py

clean:
	rm -rf build
