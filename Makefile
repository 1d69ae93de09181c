# OPRIL build and test

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

CELLS := opril_inv_2 opril_tap opril_fill

# cells with a schematic, recipe and Verilog model whose layout is not drawn yet
DRAFTS := opril_dfrh_1

SOLVER_SEED := 1
SOLVER_LIMIT := 60

VENV := .venv
PYTHON := $(VENV)/bin/python
OPRIL := target/release/opril
CARGO := cargo

.PHONY: all views cells cell site extract char verilog test unit test-model signoff update clean

TYPICAL := typ_1p20V_25C

all: views

views: cells site extract char verilog

# tools
$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(PYTHON)

$(OPRIL): Cargo.toml Cargo.lock $(wildcard src/*.rs)
	$(CARGO) build --release --locked --quiet

# views
site: $(OPRIL)
	$(OPRIL) site

cells: $(OPRIL) $(PYTHON)
	for cell in $(CELLS); do $(MAKE) --no-print-directory cell CELL=$$cell; done

JOBS := $(shell nproc)
SOLVE = $(PYTHON) solver/solve.py --seed $(SOLVER_SEED) --limit $(SOLVER_LIMIT)

cell: $(OPRIL) $(PYTHON)
	$(OPRIL) model $(CELL)
	if [ -d build/model/$(CELL) ]; then find build/model/$(CELL) -name '*.smt2' | sort | xargs -r -P $(JOBS) -I{} sh -c '$(SOLVE) {} --out $$(dirname {})/$$(basename {} .smt2).json'; fi
	$(OPRIL) row $(CELL)
	if [ -f build/model/$(CELL)/row.smt2 ]; then $(SOLVE) build/model/$(CELL)/row.smt2 --out build/model/$(CELL)/row.json; fi
	$(OPRIL) track $(CELL)
	if [ -f build/model/$(CELL)/track.smt2 ]; then $(SOLVE) build/model/$(CELL)/track.smt2 --out build/model/$(CELL)/track.json; fi
	$(OPRIL) draw $(CELL)

# extraction and characterisation
extract: cells
	signoff extract signoff/opril.toml $(CELLS)

char: extract $(OPRIL)
	$(OPRIL) char $(CELLS)

# models of the combinational cells come from Liberty; those of sequential cells are sources in cells/
verilog: char $(OPRIL)
	$(OPRIL) verilog --lib build/lib/opril_$(TYPICAL).lib $(CELLS)
	for cell in $(DRAFTS); do cp cells/$$cell/$$cell.v build/verilog/; done

# copy the built views over the committed ones
update: views
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	for cell in $(CELLS); do cp build/verilog/$$cell.v cells/$$cell/$$cell.v; done

# tests
test: unit test-model signoff

unit: $(OPRIL) $(PYTHON) views
	$(CARGO) test --release --locked --quiet
	$(PYTHON) tests/template_rules.py $(CELLS)
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v
	$(PYTHON) benches/dfrh_function.py
	$(PYTHON) tests/dfrh_model.py
	$(PYTHON) tests/lef_read.py build/lef lef

test-model: $(OPRIL) $(PYTHON)
	$(PYTHON) tests/model_test.py --seed $(SOLVER_SEED) --limit $(SOLVER_LIMIT) $(CELLS) $(DRAFTS)

signoff: views
	@echo "open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' | sed 's/^/  /'
	signoff run signoff/opril.toml

clean:
	rm -rf build
