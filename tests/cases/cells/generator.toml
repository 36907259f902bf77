# The generator's library cells and test cells through signoff's drawn checks, with the LEF just built:
#   .venv/bin/python -m grapl.build --out build/cases gr_xor2_1 gr_maj3_1 gr_ha_1 gr_fa_1
#   .venv/bin/python -m grapl.build --out build/cases --source tests/cases/cells \
#       --functions tests/cases/cells/functions.toml nand2_mixed inv_fingered grt_ha_16 split_pass \
#       dpl_xor2 strap_tg2
#   signoff run tests/cases/cells/generator.toml --only drc,lvs,pex,lef,original,abutment
# nand2_mixed steps its p strip from 0.42 to 0.55 um, which only Magic's deck checks, and
# inv_fingered draws two-finger devices, and split_pass has a split-poly column, whose n and p
# gates are on different nets. dpl_xor2 and strap_tg2 take the second routing model, and
# strap_tg2 joins the gates of its two split columns with poly straps. The test cells have no Liberty or Verilog view, so
# only the drawn checks apply.
kind = "cells"
kit = "sky130"
name = "generator"

[library]
cells = ["gr_xor2_1", "gr_maj3_1", "gr_ha_1", "gr_fa_1", "nand2_mixed", "inv_fingered", "grt_ha_16",
         "split_pass", "dpl_xor2", "strap_tg2"]
layout = "build/cases/gds/{cell}.gds"
schematic = "tests/cases/cells/{cell}.spice"
lef = ["build/cases/lef/{cell}.lef"]

[[cell]]
name = "gr_xor2_1"
schematic = "cells/gr_xor2_1.spice"

[[cell]]
name = "gr_maj3_1"
schematic = "cells/gr_maj3_1.spice"

[[cell]]
name = "gr_ha_1"
schematic = "cells/gr_ha_1.spice"

[[cell]]
name = "gr_fa_1"
schematic = "cells/gr_fa_1.spice"
