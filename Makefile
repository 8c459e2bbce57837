PYTHON ?= python3
TVFIT = $(PYTHON) -m crossring_tvfit
CI_CELLS = nand2_1
CI_CORNERS = tt_025C_1v80 tt_120C_1v65
POOL_CHECK = nand2_1_n11_f1 --points 60:1.8 0:1.95
VENV = build/venv

.PHONY: setup extract unit resimulate library gates signoff pools installed test study sweep

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

extract: setup
	signoff extract signoff/tvfit.toml

# one pytest worker on every core the process may use, then the interrupt tests on their own
unit: extract
	$(PYTHON) -m pytest -q -n auto --dist worksteal -m 'not library and not installed and not alone'
	$(PYTHON) -m pytest -q -m alone

resimulate: extract
	$(TVFIT) resimulate

library: extract
	$(TVFIT) --no-cache library --cells $(CI_CELLS) --corners $(CI_CORNERS)

gates: library
	$(TVFIT) check-unseen
	$(PYTHON) -m pytest -q -m library tests/test_library_figures.py
	$(TVFIT) pending

signoff: gates
	signoff run signoff/tvfit.toml

pools: extract
	$(PYTHON) -m crossring_tvfit.loopback --workers 2 -- \
		$(TVFIT) --scheduler {scheduler} --jobs 2 compare-pools $(POOL_CHECK)

# the package is built from a copy, because setuptools writes build/lib in the folder it builds from, and
# build/lib of the checkout holds the written Liberty
installed: setup
	rm -rf $(VENV) build/package
	$(PYTHON) -m venv --system-site-packages $(VENV)
	mkdir -p build/package
	cp -r pyproject.toml crossring_tvfit build/package/
	$(VENV)/bin/python -m pip install --quiet build/package
	$(PYTHON) -m pytest -q -m installed tests/test_root.py

test: unit resimulate gates signoff pools installed

sweep: extract
	$(TVFIT) sweep

study: sweep
	$(TVFIT) library --cells $(CI_CELLS) --corners $(CI_CORNERS)
	$(TVFIT) check-unseen
	$(PYTHON) -m pytest -q -m library tests/test_library_figures.py
	$(TVFIT) pending
	signoff run signoff/tvfit.toml
	$(TVFIT) report --doc doc/study.rst --coefficients results/coefficients.csv
	$(TVFIT) figures --output doc/figures.rst
