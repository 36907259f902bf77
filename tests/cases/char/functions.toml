# Functions of the characteriser's test cells.

[grt_inv]
inputs = ["A"]
outputs = { Y = "!A" }

[grt_inv_weak]
inputs = ["A"]
outputs = { Y = "!A" }
