PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
JOBS ?= $(shell nproc)
CORNER := tt_025C_1v80
CELLS := dfxtp_4 dlxtp_1
CONFIG := signoff/vicorner.toml

.PHONY: lib test unit signoff report resolution plain bench clean

$(BIN)/vicorner: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e .
	touch $@

lib: $(BIN)/vicorner
	$(BIN)/vicorner netlist $(CELLS)
	$(BIN)/vicorner characterise $(CELLS) --corner $(CORNER) --jobs $(JOBS)
	$(BIN)/vicorner liberty --corner $(CORNER)

unit: $(BIN)/vicorner
	$(BIN)/pytest -q

signoff:
	signoff run $(CONFIG)

test: unit lib
	$(BIN)/vicorner pending
	signoff run $(CONFIG)
	$(BIN)/vicorner report kit --corner $(CORNER)

report: $(BIN)/vicorner
	$(BIN)/vicorner report kit --corner $(CORNER) --markdown runs/kit_comparison_$(CORNER).md

resolution: $(BIN)/vicorner
	$(BIN)/vicorner resolution $(CELLS) --corner $(CORNER) --markdown runs/resolution_$(CORNER).md

plain: $(BIN)/vicorner
	$(BIN)/vicorner netlist $(CELLS) --view plain
	$(BIN)/vicorner characterise $(CELLS) --corner $(CORNER) --view plain --jobs $(JOBS)
	$(BIN)/vicorner liberty --corner $(CORNER) --view plain
	$(BIN)/vicorner report plain --corner $(CORNER) --markdown runs/plain_view_$(CORNER).md

bench: $(BIN)/vicorner
	$(BIN)/vicorner bench $(CELLS) --corner $(CORNER) --jobs $(JOBS) --markdown runs/bench_$(CORNER).md

clean:
	rm -rf build
