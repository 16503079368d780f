PYTHON ?= python3

.PHONY: deps test signoff tables plots results clean

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	signoff run signoff/sentil.toml

# gm/ID, delay and Delta-Vth tables, committed with their generator
tables: deps
	$(PYTHON) tables/gmid.py --out tables --work build/tables

# datasheet plots, from the last sign-off run
plots: deps
	$(PYTHON) doc/plots.py

# results tables of the README and the datasheet, from the last sign-off run
results:
	$(PYTHON) doc/results.py --run "$(RUN)"

clean:
	rm -rf build
