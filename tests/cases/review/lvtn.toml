# lvtn margin test cells through signoff's drc and abutment, one test cell a run:
#   .venv/bin/python sim/review/lvtn_layout.py build/review/lvtn
#   signoff run tests/cases/review/lvtn.toml --only drc,abutment -D cell=rv_lvt_side019
# The test cells have one gate and no ports, so only the drawn checks drc and abutment apply.
kind = "cells"
kit = "sky130"
name = "review-lvtn-$cell"

[vars]
cell = "rv_lvt_fixed"

[library]
cells = ["$cell"]
layout = "build/review/lvtn/gds/{cell}.gds"
lef = ["build/review/lvtn/lef/{cell}.lef"]
