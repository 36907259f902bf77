"""Shapes of a cell routed in the second model, as compaction sees them and the drawing draws them.

Each net has a vertical li1 piece at every column where it has a terminal, a pin or a change
of level, trunks on its level in each gap, and an mcon with its met1 pad wherever a met1
level meets the vertical piece. Shapes of one net that a trunk joins are compared only
outside that trunk, whichever of the net's levels it is.
"""

from grapl import route2
from grapl.cell import PIN_TOLERANCE, end_widths, finger_shapes, neighbours, strip_shapes
from grapl.compact import Shape
from grapl.route import ROUTER_PAD
from grapl.row import RAILS, contacts_of
from grapl.rules import rule
from grapl.shapes import nm
from grapl.template import (HALF_LI, LI_ENCLOSURE, LI_PAD_X, LI_SPACE, LICON, MCON_HALF, POLY_PAD_X, POLY_PAD_Y,
                            SPLIT_PAD_X, SPLIT_PAD_Y, stub)

MET1_HALF = nm(rule("m1.1")) // 2
VIA_ALONG = MCON_HALF + nm(rule("m1.5"))
VIA_ACROSS = MCON_HALF + nm(rule("791_m1.4"))


def level_band(level):
    """The y extent of a trunk on a level: li1 of minimum width, or met1 of minimum width."""
    layer, y = route2.LEVELS[level]
    half = HALF_LI if layer == "li1" else MET1_HALF
    return layer, (y - half, y + half)


def li1_at(routes, element):
    """(net, y0, y1) of every li1 piece that routing put at an element."""
    found = []
    for name, found_route in routes.items():
        if element in found_route.verticals:
            found.append((name, *found_route.verticals[element]))
        for level in found_route.used(element):
            layer, band = level_band(level)
            if layer == "li1":
                found.append((name, *band))
    return found


def element_shapes(elements, routes):
    """Each element's shapes in local x, and the pin choices of every port, by element."""
    beside = neighbours(elements)
    ends = end_widths(elements)
    result = []
    choices = {}
    for index, element in enumerate(elements):
        shapes = []
        here = li1_at(routes, index)

        def joins(name):
            found_route = routes[name]
            return frozenset(level_band(level)[1] for level in found_route.used(index)
                             if level_band(level)[0] == "li1")

        if element.kind == "contact":
            for row, strip in element.strips.items():
                shapes.extend(strip_shapes(index, row, strip, ends))
                if not strip.contacted:
                    continue
                if strip.net == RAILS[row]:
                    bottom, top = stub(row, None, rail=True)
                    shapes.append(Shape("li1", -HALF_LI, bottom, HALF_LI, top, strip.net, "strap"))
                elif strip.net not in routes:
                    bottom, top = stub(row, None)
                    shapes.append(Shape("li1", -HALF_LI, bottom, HALF_LI, top, strip.net, "strap"))
        elif element.kind == "gate":
            for contact in contacts_of(element.column):
                shapes.extend(gate_shapes(index, element, contact, routes[contact.net], here, beside,
                                          joins(contact.net)))

        # poly straps crossing this element
        for name, found_route in sorted(routes.items()):
            for first, second, y in found_route.straps:
                if first <= index <= second:
                    shapes.append(Shape("poly", -route2.POLY_HALF, y - route2.POLY_HALF, route2.POLY_HALF,
                                        y + route2.POLY_HALF, name, "strap", band=strap_band(y)))

        # vertical pieces, trunks and vias
        for name, found_route in sorted(routes.items()):
            if index in found_route.verticals:
                y0, y1 = found_route.verticals[index]
                shapes.append(Shape("li1", -HALF_LI, y0, HALF_LI, y1, name, "strap", joins=joins(name)))
            # a trunk is drawn HALF_LI past its end columns on either layer
            for level in found_route.used(index):
                layer, (y0, y1) = level_band(level)
                shapes.append(Shape(layer, -HALF_LI, y0, HALF_LI, y1, name, "trunk", band=(y0, y1)))
            for element_index, row in sorted(found_route.vias):
                if element_index != index:
                    continue
                y = route2.ROWS[row]
                band = level_band(len(route2.TRACKS) + row)[1]
                shapes.append(Shape("mcon", -MCON_HALF, y - MCON_HALF, MCON_HALF, y + MCON_HALF, name, "via",
                                    band=band))
                shapes.append(Shape("met1", -VIA_ALONG, y - VIA_ACROSS, VIA_ALONG, y + VIA_ACROSS, name, "via",
                                    band=band))
            if index in found_route.jogs:
                low, high = found_route.jogs[index]
                bands = frozenset(level_band(len(route2.TRACKS) + k)[1] for k in (low, high))
                shapes.append(Shape("met1", -MET1_HALF, route2.ROWS[low] - MET1_HALF, MET1_HALF,
                                    route2.ROWS[high] + MET1_HALF, name, "jog", joins=bands))
            if found_route.pin == index:
                choice = f"pin_{name}_0"
                choices.setdefault(index, []).append((name, choice, found_route.verticals[index],
                                                      found_route.access))
                shapes.extend(pin_shapes(name, choice, found_route.verticals[index], found_route.access,
                                         joins(name)))
        result.append(shapes)
    return result, choices


def gate_shapes(index, element, contact, found_route, here, beside, joined):
    """A gate contact's poly, its pad and licon at the y routing chose, and li1 that encloses
    the licon by li.5: the vertical piece where it reaches far enough, else a pad along the
    column's x or, where no other net's li1 is near, the piece grown past the licon."""
    shapes = []
    net = contact.net
    # a gate with no licon of its own meets a poly strap at the strap's height
    strapped = [y for first, second, y in found_route.straps if index in (first, second)]
    held = index in found_route.licons
    pad_y = found_route.licons[index] if held else strapped[0]
    poly_joins = frozenset(strap_band(y) for y in strapped)
    shapes.extend(finger_shapes(index, element, contact, pad_y, beside, 0 if held else route2.POLY_HALF,
                                poly_joins))

    if not held:
        return shapes
    pad_x, pad_half = (SPLIT_PAD_X, SPLIT_PAD_Y) if contact.split else (POLY_PAD_X, POLY_PAD_Y)
    shapes.append(Shape("poly", -pad_x, pad_y - pad_half, pad_x, pad_y + pad_half, net, "pad", joins=poly_joins))
    shapes.append(Shape("licon", -LICON // 2, pad_y - LICON // 2, LICON // 2, pad_y + LICON // 2, net, "poly"))

    y0, y1 = found_route.verticals[index]
    enclosed = (pad_y - HALF_LI - LI_ENCLOSURE, pad_y + HALF_LI + LI_ENCLOSURE)
    if y0 <= enclosed[0] and y1 >= enclosed[1]:
        return shapes
    # a pad that would face its own li1 closer than li.3 runs on into it, leaving no notch
    low, high = pad_y - HALF_LI, pad_y + HALF_LI
    for name, other_low, other_high in here:
        if name != net:
            continue
        if 0 < other_low - high < LI_SPACE:
            high = other_low
        if 0 < low - other_high < LI_SPACE:
            low = other_high
    across = Shape("li1", -LI_PAD_X, low, LI_PAD_X, high, net, "pad", joins=joined)
    grown = (min(y0, enclosed[0]), max(y1, enclosed[1]))
    # another gate's li1 here may grow past its licon too
    crowded = any(name != net and grown[0] < other_high + LI_ENCLOSURE + LI_SPACE
                  and other_low - LI_ENCLOSURE < grown[1] + LI_SPACE for name, other_low, other_high in here)
    if crowded:
        return shapes + [across]
    choice = f"pad{index}_{net}"
    along = Shape("li1", -HALF_LI, grown[0], HALF_LI, grown[1], net, "pad", joins=joined, variant=(choice, 1))
    return shapes + [compact_variant(across, (choice, 0)), along]


def strap_band(y):
    return y - route2.POLY_HALF, y + route2.POLY_HALF


def compact_variant(shape, variant):
    return Shape(shape.layer, shape.x0, shape.y0, shape.x1, shape.y1, shape.net, shape.kind, shape.runs,
                 shape.band, variant, shape.joins)


def pin_shapes(net, choice, extent, access, joined):
    """A pin's li1, narrow on a grid line or wide within PIN_TOLERANCE of one, and the router's
    pad at its access row, which our met1 keeps m1.2 from (not drawn)."""
    shapes = []
    low, high = extent
    for wide, half in ((0, HALF_LI), (1, LI_PAD_X)):
        variant = (f"{choice}.{wide}", 1)
        shapes.append(Shape("li1", -half, low, half, high, net, "pin", joins=joined, variant=variant))
        reach = ROUTER_PAD + wide * PIN_TOLERANCE
        shapes.append(Shape("met1", -reach, access - ROUTER_PAD, reach, access + ROUTER_PAD, None, "access",
                            variant=variant))
    return shapes


def trunk_runs(routes):
    """(layer, first element, last element, y0, y1, net) of every trunk, one a gap and level,
    and of every poly strap."""
    found = []
    for name, found_route in sorted(routes.items()):
        for gap, level in sorted(found_route.levels.items()):
            layer, (y0, y1) = level_band(level)
            found.append((layer, gap, gap + 1, y0, y1, name))
        for first, second, y in found_route.straps:
            found.append(("poly", first, second, *strap_band(y), name))
    return found
