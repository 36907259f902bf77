# lvtn and hvtp rectangle pairs for the lvtn.9 check (0.38 um, Euclidean, no touching).
# Each case places an lvtn box and an hvtp box, in um, and gives the expected verdict.

[[case]]
name = "side gap just under"
lvtn = [0.0, 0.0, 1.0, 1.0]
hvtp = [1.375, 0.0, 2.0, 1.0]
clean = false

[[case]]
name = "side gap at the rule"
lvtn = [0.0, 0.0, 1.0, 1.0]
hvtp = [1.38, 0.0, 2.0, 1.0]
clean = true

[[case]]
name = "side gap just over"
lvtn = [0.0, 0.0, 1.0, 1.0]
hvtp = [1.385, 0.0, 2.0, 1.0]
clean = true

# corners 0.19 apart in x: 0.33 in y gives 0.381 um, 0.32 in y gives 0.372 um
[[case]]
name = "corner just over"
lvtn = [0.0, 0.0, 1.0, 1.0]
hvtp = [1.19, 1.33, 2.0, 2.0]
clean = true

[[case]]
name = "corner just under"
lvtn = [0.0, 0.0, 1.0, 1.0]
hvtp = [1.19, 1.32, 2.0, 2.0]
clean = false

[[case]]
name = "hvtp below, gap just under"
lvtn = [0.0, 1.0, 1.0, 2.0]
hvtp = [0.0, 0.0, 1.0, 0.625]
clean = false

[[case]]
name = "touching"
lvtn = [0.0, 0.0, 1.0, 1.0]
hvtp = [1.0, 0.0, 2.0, 1.0]
clean = false

[[case]]
name = "overlapping"
lvtn = [0.0, 0.0, 1.0, 1.0]
hvtp = [0.5, 0.5, 2.0, 2.0]
clean = false
