# deliberate bad KLayout rules for the rule-table test: a line cut short
poly = polygons(66, 20)
poly.width(0.15, euclidian.output("poly.1a", "poly.1a : min. poly width : 0.15um")
poly.space(0.21, euclidian).output("poly.2", "poly.2 : min. poly spacing : 0.21um")
