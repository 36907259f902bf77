# Functions of the generator's test cells, in the form of cells/functions.toml.

[nand2]
inputs = ["A", "B"]
outputs = { Y = "!(A&B)" }

[edge_inv]
inputs = ["A"]
outputs = { Y = "!A" }

[tg_and2]
inputs = ["A", "S"]
outputs = { X = "A&S" }

# nand2 with B renamed C, so that the schematic has a port the function does not name
[nand2_renamed]
inputs = ["A", "C"]
outputs = { Y = "!(A&C)" }

[nand2_mixed]
inputs = ["A", "B"]
outputs = { Y = "!(A&B)" }

[grt_ha_16]
inputs = ["A", "B"]
outputs = { COUT = "A&B", SUM = "A^B" }

[inv_fingered]
inputs = ["A"]
outputs = { Y = "!A" }

[inv_wide]
inputs = ["A"]
outputs = { Y = "!A" }

[dpl_xor2]
inputs = ["A", "B"]
outputs = { X = "A^B" }

# Z follows !A while the pass pair conducts (S = 1 or T = 0) and holds otherwise; the function
# below, with a low A taken as held, serves only to give the pins their directions
[split_pass]
inputs = ["A", "S", "T"]
outputs = { Z = "!(A&(S|!T))" }

[strap_tg2]
inputs = ["A", "S", "T"]
outputs = { Z = "!(A&(S|!T))" }
