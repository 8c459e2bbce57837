PYTHON ?= python3
TVFIT = $(PYTHON) -m crossring_tvfit
CI_CELLS = nand2_1
CI_CORNERS = tt_025C_1v80 tt_120C_1v65
SWEEP = nand2_1_n11_f1 nand2_1_n21_f1

.PHONY: setup extract unit resimulate library gates signoff test study sweep

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

extract: setup
	signoff extract signoff/tvfit.toml

unit: extract
	$(PYTHON) -m pytest -q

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

test: unit resimulate gates signoff

sweep: extract
	$(TVFIT) sweep $(SWEEP)

study: sweep
	$(TVFIT) library --cells $(CI_CELLS) --corners $(CI_CORNERS)
	$(TVFIT) check-unseen
	$(PYTHON) -m pytest -q -m library tests/test_library_figures.py
	$(TVFIT) pending
	signoff run signoff/tvfit.toml
	$(TVFIT) figures --output doc/figures.rst
