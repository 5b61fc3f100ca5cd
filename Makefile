PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
JOBS ?= $(shell nproc)
CORNER := tt_025C_1v80
CELLS := dfxtp_4 dfrtp_2 sdfxtp_1 edfxtp_1 dlxtp_1
# cells whose unseen points CI checks in the last grid cell of each table only; release runs check all
LAST_CELL := dfrtp_2 sdfxtp_1 edfxtp_1
# corners besides CORNER where CI rebuilds the sample cells into the committed library; a corner joins
# in the landing of its first release run on the current stimulus
SAMPLE_CORNERS :=
SAMPLE_CELLS := dfxtp_4 dlxtp_1
# shipped corners besides CORNER whose committed library is compared with the kit's tables
KIT_CORNERS :=
CONFIG := signoff/vicorner.toml
# signoff's fault copies run 'python -m vicorner' against their own sources, with this venv's packages
SIGNOFF_PATH := $(CURDIR)/$(BIN):$(PATH)
# each step's wall and CPU seconds go to build/ci_steps.tsv
STEP := $(PYTHON) .ci/step

.PHONY: lib sample test unit gates paths signoff report resolution plain bench release release-corner hsmc montecarlo clean

# steps of one sample corner
# The blank line before each endef ends the corner's last step, because foreach joins corners with a space.
define sample_corner
$(STEP) sample_$(1) $(BIN)/vicorner characterise $(SAMPLE_CELLS) --corner $(1) --jobs $(JOBS)
$(STEP) liberty_$(1) $(BIN)/vicorner liberty --corner $(1) --sample $(SAMPLE_CELLS)

endef

define kit_report
$(STEP) report_$(1) $(BIN)/vicorner report kit --corner $(1)

endef

define unseen_corner
$(STEP) unseen_$(1) $(BIN)/vicorner check unseen $(SAMPLE_CELLS) --corner $(1) --jobs $(JOBS) --ends --last-cell $(SAMPLE_CELLS)
$(STEP) playback_$(1) $(BIN)/vicorner check playback $(SAMPLE_CELLS) --corner $(1) --jobs $(JOBS)

endef

$(BIN)/vicorner: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e .
	touch $@

lib: $(BIN)/vicorner
	$(BIN)/vicorner netlist $(CELLS)
	$(BIN)/vicorner characterise $(CELLS) --corner $(CORNER) --jobs $(JOBS)
	$(BIN)/vicorner liberty --corner $(CORNER)

sample: $(BIN)/vicorner
	$(BIN)/vicorner netlist $(CELLS)
	$(STEP) sample $(BIN)/vicorner characterise $(CELLS) --corner $(CORNER) --jobs $(JOBS) --contours sample
	$(STEP) liberty $(BIN)/vicorner liberty --corner $(CORNER)
	$(foreach corner,$(SAMPLE_CORNERS),$(call sample_corner,$(corner)))

unit: $(BIN)/vicorner
	$(STEP) unit $(BIN)/pytest -q

gates: $(BIN)/vicorner
	$(STEP) unseen $(BIN)/vicorner check unseen $(CELLS) --corner $(CORNER) --jobs $(JOBS) --ends --last-cell $(LAST_CELL)
	$(foreach corner,$(SAMPLE_CORNERS),$(call unseen_corner,$(corner)))
	$(STEP) playback $(BIN)/vicorner check playback $(CELLS) --corner $(CORNER) --jobs $(JOBS)
	$(STEP) statistics $(BIN)/vicorner check statistics --corner $(CORNER) --jobs $(JOBS)
	$(STEP) paths $(BIN)/vicorner check paths --corner $(CORNER) --jobs $(JOBS)
	$(STEP) manifest $(BIN)/vicorner check manifest

paths: $(BIN)/vicorner
	$(BIN)/vicorner check paths --corner $(CORNER) --jobs $(JOBS) --markdown runs/paths_$(CORNER).md

signoff:
	PATH="$(SIGNOFF_PATH)" signoff run $(CONFIG)

# the unit tests keep about one core busy, so the sample runs beside them; every vicorner command,
# signoff's fault copies included, logs its own time to build/ci_commands.tsv
test: export VICORNER_TIMES = $(CURDIR)/build/ci_commands.tsv
test: $(BIN)/vicorner
	rm -f build/ci_steps.tsv build/ci_commands.tsv
	$(BIN)/vicorner netlist $(CELLS)
	$(MAKE) -j2 unit sample
	$(MAKE) gates
	$(BIN)/vicorner pending
	PATH="$(SIGNOFF_PATH)" $(STEP) signoff signoff run $(CONFIG)
	$(STEP) report $(BIN)/vicorner report kit --corner $(CORNER)
	$(foreach corner,$(KIT_CORNERS),$(call kit_report,$(corner)))

report: $(BIN)/vicorner
	$(BIN)/vicorner report kit --corner $(CORNER) --markdown runs/kit_comparison_$(CORNER).md

resolution: $(BIN)/vicorner
	$(BIN)/vicorner resolution $(CELLS) --corner $(CORNER) --markdown runs/resolution_$(CORNER).md

plain: $(BIN)/vicorner
	$(BIN)/vicorner netlist $(CELLS) --view plain
	$(BIN)/vicorner characterise $(CELLS) --corner $(CORNER) --view plain --jobs $(JOBS)
	$(BIN)/vicorner liberty --corner $(CORNER) --view plain
	$(BIN)/vicorner report plain --corner $(CORNER) --markdown runs/plain_view_$(CORNER).md

# a corner's release run: grids refined at that corner, contours at the kit's own constraint grid points
# (CONTOURS=all for every grid point, middle for each arc's middle one); START=LIB or a grid file starts the
# refinement from its index values, START_INDEX=NS,NS,... from those values on both axes of every constraint table
CONTOURS ?= kit
release-corner: $(BIN)/vicorner
	$(BIN)/vicorner netlist $(CELLS)
	$(BIN)/vicorner refine $(CELLS) --corner $(CORNER) --jobs $(JOBS) $(if $(START),--start $(START)) \
		$(if $(START_INDEX),--start-index $(START_INDEX)) \
		--markdown runs/refine_$(CORNER).md
	$(BIN)/vicorner characterise $(CELLS) --corner $(CORNER) --jobs $(JOBS) --contours $(CONTOURS) \
		--grid build/grids/$(CORNER).json
	$(BIN)/vicorner liberty --corner $(CORNER)
	cp build/lib/$(CORNER)/vicorner__$(CORNER).lib liberty/
	$(BIN)/vicorner manifest --corner $(CORNER)
	rm -rf contours/$(CORNER)
	mkdir -p contours
	cp -r build/contours/$(CORNER) contours/
	$(BIN)/vicorner check unseen $(CELLS) --corner $(CORNER) --jobs $(JOBS) --contours contours \
		--markdown runs/unseen_$(CORNER).md
	$(BIN)/vicorner check playback $(CELLS) --corner $(CORNER) --jobs $(JOBS)

# the default corner's release run traces every contour and adds the timed paths, signoff and the kit comparison
release: $(BIN)/vicorner
	$(MAKE) release-corner CONTOURS=all
	$(BIN)/vicorner check paths --corner $(CORNER) --jobs $(JOBS) --markdown runs/paths_$(CORNER).md
	PATH="$(SIGNOFF_PATH)" signoff run $(CONFIG)
	$(BIN)/vicorner report kit --corner $(CORNER) --markdown runs/kit_comparison_$(CORNER).md

# the ordered search's release run of STAT_CELL (dfxtp_4 or dlxtp_1); its 3-sigma record is written to
# corners/stat and its corner file to build/stat
STAT_CELL ?= dfxtp_4
HSMC_RUN = runs/hsmc_$(STAT_CELL)_D_rise_setup_$(CORNER)
hsmc: $(BIN)/vicorner
	$(BIN)/vicorner netlist $(STAT_CELL)
	$(BIN)/vicorner hsmc $(STAT_CELL) --arc setup --pin D --edge rise --corner $(CORNER) --clock-slew 0.5 \
		--data-slew 0.5 --jobs $(JOBS) --markdown $(HSMC_RUN).md --csv $(HSMC_RUN).csv

# the plain Monte Carlo of the same arc on the first 200 points of the search's population
MONTECARLO_RUN = runs/montecarlo_$(STAT_CELL)_D_rise_setup_0.5ns_0.5ns_$(CORNER)
montecarlo: $(BIN)/vicorner
	$(BIN)/vicorner netlist $(STAT_CELL)
	$(BIN)/vicorner montecarlo $(STAT_CELL) --arc setup --pin D --edge rise --corner $(CORNER) --clock-slew 0.5 \
		--data-slew 0.5 --population 100000 --seed 1 --jobs $(JOBS) --markdown $(MONTECARLO_RUN).md \
		--csv $(MONTECARLO_RUN).csv

bench: $(BIN)/vicorner
	$(BIN)/vicorner bench $(CELLS) --corner $(CORNER) --jobs $(JOBS) --markdown runs/bench_$(CORNER).md

clean:
	rm -rf build
