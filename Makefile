# grapl: primitives, cells and their views, and sign-off
PYTHON ?= .venv/bin/python
VENV_STAMP = .venv/installed
BUILD ?= build
# The central cells, which CI judges first (signoff/central.toml). gr_fa_dpl_1, the fifth, is
# left out until the generator draws it within its width budget (signoff/pending).
CENTRAL := gr_xor2_1 gr_maj3_1 gr_ha_1 gr_fa_1
CELLS ?= $(CENTRAL)
CORNERS := tt_025C_0v50 ss_n40C_0v50

export PYTHONPATH := $(CURDIR)

.PHONY: all prims cells mag extract char libs views central block test unit signoff clean

all: prims cells mag extract char libs central block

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

# netlists with parasitics, as signoff's checks simulate them
extract:
	signoff extract signoff/grapl.toml $(CELLS)

# one ngspice process per cell and corner, as many at once as there are cores
char: $(VENV_STAMP)
	$(PYTHON) -m grapl.char --out $(BUILD) $(CELLS)

# Liberty per corner, then Verilog with specify delays from it
libs: $(VENV_STAMP)
	$(PYTHON) -m grapl.liberty --out $(BUILD) $(CORNERS)
	$(PYTHON) -m grapl.verilog --out $(BUILD) $(CELLS)

# The adder blocks: our synthesis, ORFS on sky130hd into build/central or build/block, then the
# instance checks. The central block uses the central cells, the full block every drawn cell.
central: $(VENV_STAMP)
	PYTHON=$(PYTHON) scripts/block central $(CENTRAL)
	$(call block_run,central)

block: $(VENV_STAMP)
	PYTHON=$(PYTHON) scripts/block block $(CELLS)
	$(call block_run,block)

# The 0.5 V run of a routed block: Magic's extraction, the ngspice bench at both corners, then
# the carry delay of the gr_fa_1 ripple-carry adder against its cells' Liberty delays.
define block_run
	TOP=$(1) magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		block/extract.tcl < /dev/null
	$(PYTHON) -m grapl.blocksim $(1)
	$(PYTHON) -m grapl.blocksta $(1)
endef

# copy the built views over the committed ones, after a change that moves them
views:
	cp $(foreach cell,$(CELLS),$(BUILD)/lef/$(cell).lef) lef/
	cp $(foreach corner,$(CORNERS),$(BUILD)/lib/grapl__$(corner).lib) lib/
	cp $(foreach cell,$(CELLS),$(BUILD)/verilog/$(cell).v) verilog/

unit: $(VENV_STAMP)
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/central.toml
	signoff run signoff/primitives.toml
	signoff run signoff/grapl.toml

# Each stage's time goes to build/stage-times.txt. The central cells are judged first, and a
# failing run stops the rest.
test:
	rm -f $(BUILD)/stage-times.txt
	scripts/stage unit $(MAKE) --no-print-directory unit
	scripts/stage build $(MAKE) --no-print-directory prims cells mag
	scripts/stage extract $(MAKE) --no-print-directory extract
	scripts/stage characterise $(MAKE) --no-print-directory char libs
	scripts/stage central-block $(MAKE) --no-print-directory central
	scripts/stage signoff-central signoff run signoff/central.toml
	scripts/stage block $(MAKE) --no-print-directory block
	scripts/stage signoff-primitives signoff run signoff/primitives.toml
	scripts/stage signoff-grapl signoff run signoff/grapl.toml

clean:
	rm -rf $(BUILD)
