# deliberate bad KLayout rules for the rule-table test: layers but no rule outputs
poly = polygons(66, 20)
diff = polygons(65, 20)
