# KLayout rules for the rule-table test: one name with two values, smaller first
poly = polygons(66, 20)
poly.width(0.15, euclidian).output("poly.1a", "poly.1a : min. poly width : 0.15um")
poly.width(0.2, euclidian).output("poly.1a", "poly.1a : min. poly width : 0.2um")
