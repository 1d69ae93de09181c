# OPRIL build and test

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

CELLS := opril_inv_2 opril_tap opril_fill
SOLVER_SEED := 1
SOLVER_RLIMIT := 20000000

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

cell: $(OPRIL) $(PYTHON)
	$(OPRIL) model $(CELL)
	for model in $$(find build/model/$(CELL) -name '*.smt2' 2>/dev/null | sort); do \
	  $(PYTHON) solver/solve.py $$model --out $${model%.smt2}.json --seed $(SOLVER_SEED) --rlimit $(SOLVER_RLIMIT); \
	done
	$(OPRIL) draw $(CELL)

# extraction and characterisation
extract: cells
	signoff extract signoff/opril.toml $(CELLS)

char: extract $(OPRIL)
	$(OPRIL) char $(CELLS)

verilog: char $(OPRIL)
	$(OPRIL) verilog --lib build/lib/opril_$(TYPICAL).lib $(CELLS)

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

test-model: $(OPRIL) $(PYTHON)
	$(PYTHON) tests/model_test.py --seed $(SOLVER_SEED) --rlimit $(SOLVER_RLIMIT) $(CELLS)

signoff: views
	@echo "open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' | sed 's/^/  /'
	signoff run signoff/opril.toml

clean:
	rm -rf build
