# grapl: primitives, cells and their views, and sign-off
PYTHON ?= .venv/bin/python
VENV_STAMP = .venv/installed
BUILD ?= build
CELLS ?= gr_xor2_1 gr_maj3_1

export PYTHONPATH := $(CURDIR)

.PHONY: all prims cells mag views test unit signoff clean

all: prims cells mag

# the Python packages, in a venv of this checkout
$(VENV_STAMP): pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet -e ".[test]"
	touch $(VENV_STAMP)

prims: $(VENV_STAMP)
	$(PYTHON) -m grapl.prims $(BUILD)/prim

# GDS, LEF and solver counts of the cells; the Magic views are a step of their own
cells: $(VENV_STAMP)
	$(PYTHON) -m grapl.build --out $(BUILD) $(CELLS)

mag: $(VENV_STAMP)
	$(PYTHON) -m grapl.build --out $(BUILD) --mag $(CELLS)

# copy the built LEF over the committed views, after a change that moves them
views: cells
	cp $(foreach cell,$(CELLS),$(BUILD)/lef/$(cell).lef) lef/

unit: $(VENV_STAMP)
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/primitives.toml
	signoff run signoff/grapl.toml

# each stage's time goes to build/stage-times.txt
test:
	rm -f $(BUILD)/stage-times.txt
	scripts/stage unit $(MAKE) --no-print-directory unit
	scripts/stage build $(MAKE) --no-print-directory all
	scripts/stage signoff-primitives signoff run signoff/primitives.toml
	scripts/stage signoff-grapl signoff run signoff/grapl.toml

clean:
	rm -rf $(BUILD)
