# Row-template test cells with one nfet_01v8_lvt gate, for the lvtn margin cases.
# Lengths in um. The n-diffusion spans diff_bottom to diff_bottom + diff_height, the gate
# is centred, and lvtn runs from lvtn_side inside each side edge and from lvtn_bottom up
# to 0.18 above the diffusion.

[[cell]]
name = "rv_lvt_side019"
width = 1.38
diff_bottom = 0.235
diff_height = 0.65
lvtn_side = 0.19
lvtn_bottom = 0.055

# same margins with a narrow device, whose lvtn stops at 0.835
[[cell]]
name = "rv_lvt_side019_narrow"
width = 1.38
diff_bottom = 0.235
diff_height = 0.42
lvtn_side = 0.19
lvtn_bottom = 0.055

[[cell]]
name = "rv_lvt_side038"
width = 1.38
diff_bottom = 0.235
diff_height = 0.65
lvtn_side = 0.38
lvtn_bottom = 0.055

[[cell]]
name = "rv_lvt_fixed"
width = 1.38
diff_bottom = 0.37
diff_height = 0.515
lvtn_side = 0.38
lvtn_bottom = 0.19
