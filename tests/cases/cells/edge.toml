# A one-gate inverter beside the kit's cells, to keep the npc band right at the cell edges:
#   .venv/bin/python -m grapl.build --out build/edge --source tests/cases/cells \
#       --functions tests/cases/cells/functions.toml edge_inv
#   signoff run tests/cases/cells/edge.toml --only drc,abutment
# The cell is a test case and has no Liberty or Verilog view, so only the drawn checks drc and abutment apply.
kind = "cells"
kit = "sky130"
name = "edge-$cell"

[vars]
cell = "edge_inv"

[library]
cells = ["$cell"]
layout = "build/edge/gds/{cell}.gds"
lef = ["build/edge/lef/{cell}.lef"]
