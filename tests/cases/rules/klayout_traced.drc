# KLayout rules for the rule-table test: distances on earlier lines, or none at all
li = polygons(67, 20)
licon = polygons(66, 44)
edges_short = li.enclosing(licon, 0.08, projection).second_edges
corners = edges_short.width(angle_limit(100.0), 1.dbu)
short = licon.interacting(corners.polygons(1.dbu))
short.output("li.5", "li.5 : min. li enclosure of licon of 2 adjacent edges : 0.08um")
licon.non_rectangles.output("licon.1", "licon.1 : licon should be rectangle")
li.with_area(nil, 0.0561).output("li.6", "li.6 : min. li area : 0.0561um2")
li.drc(width < 0.17).output("li.1", "li.1 : min. li width : 0.17um")
