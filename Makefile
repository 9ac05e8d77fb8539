# adept-slice: `make` sets up and runs the main job on the default case; `make test` runs the tests.
PYTHON ?= python3
VENV   := .venv
BIN    := $(VENV)/bin
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export FLOW_HOME ?= /opt/orfs/flow
JOBS ?= $(shell nproc)
DEFAULT_CELLS := all

.PHONY: all setup signoff rule-edges reports block sequencer loop unmet test release clean

# the main job: the sizing loop's winners for the default case at each penalty of the specification
# (reports/loop_fifo4_p10.md, _p05.md), then the list of what is not met yet (reports/unmet.md)
all: signoff rule-edges reports block sequencer loop unmet

$(BIN)/adept-slice: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q --upgrade pip
	$(BIN)/pip install -q -e '.[test]'
	touch $@

setup: $(BIN)/adept-slice

signoff: setup
	$(BIN)/adept-slice -j $(JOBS) signoff $(DEFAULT_CELLS)

rule-edges: setup
	$(BIN)/adept-slice rule-edges

# generated reports and views (after signoff: they read its Liberty and extractions)
reports: setup
	$(BIN)/adept-slice -j $(JOBS) switch-report
	$(BIN)/adept-slice topology
	$(BIN)/adept-slice kit-compare
	$(BIN)/adept-slice -j $(JOBS) pg-report
	$(BIN)/adept-slice -j $(JOBS) arbitration-report
	$(BIN)/adept-slice -j $(JOBS) views all

test: setup
	$(BIN)/python -m pytest -q -n $(JOBS) --dist worksteal --durations=25 tests

# the default block, gated (lv and hv switch slices) and both baselines: reports/block_fifo4.md
block: setup
	$(BIN)/adept-slice -j $(JOBS) block fifo4

# the sleep sequencer's study (reports/sequencer.md) reads the gated block's VDDV load from its extraction
sequencer: setup
	$(BIN)/adept-slice -j $(JOBS) sequencer-report

loop: setup
	$(BIN)/adept-slice -j $(JOBS) loop fifo4
	$(BIN)/adept-slice rerun fifo4 --flavour lv

# the one list of targets not met and items not built, from the specification and the reports' figures
unmet: setup
	$(BIN)/adept-slice unmet

# refused (exit 1, the rows printed) while reports/unmet.md lists a target not met or an item not built
release: setup
	$(BIN)/adept-slice release

clean:
	rm -rf build
