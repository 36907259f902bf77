# deliberate bad KLayout rules for the rule-table test: an output with no rule name
poly = polygons(66, 20)
poly.width(0.15, euclidian).output(rule_name, "min. poly width : 0.15um")
