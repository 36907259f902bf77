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

# two hvtp boxes at different distances from one lvtn box, written in both orders;
# closest is the printed closest approach in um
[[closest]]
name = "both clean, left nearer"
lvtn = [0.0, 0.0, 1.0, 1.0]
hvtp = [[-2.0, 0.0, -0.5, 1.0], [2.2, 0.0, 3.0, 1.0]]
closest = "0.500"

[[closest]]
name = "both clean, right nearer"
lvtn = [0.0, 0.0, 1.0, 1.0]
hvtp = [[-2.0, 0.0, -1.9, 1.0], [1.45, 0.0, 3.0, 1.0]]
closest = "0.450"

[[closest]]
name = "one too close"
lvtn = [0.0, 0.0, 1.0, 1.0]
hvtp = [[-2.0, 0.0, -0.3, 1.0], [1.9, 0.0, 3.0, 1.0]]
closest = "0.300"

# corner at (0.3, 0.4) from the lvtn corner gives 0.5 um, the side box is 0.6 um away
[[closest]]
name = "corner nearer than side"
lvtn = [0.0, 0.0, 1.0, 1.0]
hvtp = [[1.3, 1.4, 2.0, 2.0], [-1.0, 0.0, -0.6, 1.0]]
closest = "0.500"
