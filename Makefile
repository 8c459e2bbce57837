PYTHON ?= python3
TVFIT = $(PYTHON) -m crossring_tvfit
CI_CELLS = nand2_1
CI_CORNERS = tt_025C_1v80 tt_120C_1v65
POOL_CHECK = nand2_1_n11_f1 --points 60:1.8 0:1.95

.PHONY: setup extract unit resimulate library gates signoff pools test study sweep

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

pools: extract
	$(PYTHON) -m crossring_tvfit.loopback --workers 2 -- \
		$(TVFIT) --scheduler {scheduler} --jobs 2 compare-pools $(POOL_CHECK)

test: unit resimulate gates signoff pools

sweep: extract
	$(TVFIT) sweep

study: sweep
	$(TVFIT) library --cells $(CI_CELLS) --corners $(CI_CORNERS)
	$(TVFIT) check-unseen
	$(PYTHON) -m pytest -q -m library tests/test_library_figures.py
	$(TVFIT) pending
	signoff run signoff/tvfit.toml
	$(TVFIT) report --doc doc/study.rst
	$(TVFIT) figures --output doc/figures.rst
