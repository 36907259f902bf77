"""Generate a standard cell's layout from its transistor schematic.

Placement and routing are asked as one question (grapl.joint), and compaction then fixes the x
of every column; every model is solved by z3 and CP-SAT, which must agree. This module turns
the solved row into the shapes compaction sees and draws the cell on the row template, every
device at the width, length and finger count of its schematic line.
"""

from dataclasses import dataclass, replace

from grapl import compact, joint, route, schematic
from grapl.compact import Shape
from grapl.row import RAILS, CellError, contacts_of, fixed_places
from grapl.route import ROUTER_PAD
from grapl.rules import rule
from grapl.shapes import Drawing, nm
from grapl.solve import solve
from grapl.template import (DIFF_END, HALF_LI, HEIGHT, HVTP_BOTTOM, HVTP_TOP, LI_ENCLOSURE, LI_PAD_X,
                            LI_SPACE, LICON, MCON_HALF, N_LICON_BOTTOM, NSDM_BOTTOM, NSDM_TOP,
                            NWELL_BOTTOM, NWELL_OVERHANG, NWELL_TOP, P_LICON_TOP, POLY_PAD_X, POLY_PAD_Y,
                            PSDM_BOTTOM, PSDM_TOP, RAIL_LI1, RAIL_MET1, RAIL_OFFSET, RAIL_PITCH, SITE,
                            SPLIT_PAD_X, SPLIT_PAD_Y, band, contact_y, diff_band, gate_piece, npc_shapes, stub,
                            width_limit)
from grapl.vias import via_stack

WELLS = ("VPB", "VNB")
POLY_END = nm(rule("poly.8"))
# how far a wide pin's column may stand off a grid line: its li1 is LI_PAD_X either side,
# and the router's mcon needs MCON_HALF
PIN_TOLERANCE = LI_PAD_X - MCON_HALF

# diffusion past a gate before a strip steps down to a narrower neighbour
STEP_EXTENSION = nm(rule("poly.7"))

__all__ = ["CellError", "Layout", "generate"]


def via_shapes(net, y, trunk, alone):
    """A jumper's mcon at (0, y) and its met1 pad, which reaches m1.5 past the cut along the run.

    A run of more than one column gives the pad its area (m1.6); a run alone in its column
    takes the stack's pad, stretched along the run. Stretched across, the met1 pad would come
    within m1.2 of a met1 run on the next track. The li1 of the stack is left out, because the
    stub, strap or pad under it covers the cut.
    """
    if alone:
        scratch = Drawing("scratch")
        via_stack(scratch, 0.0, 0.0, net)
        return [Shape(box.layer, box.y0, y + box.x0, box.y1, y + box.x1, net, "via", band=trunk)
                for box in scratch.rects if box.layer in ("mcon", "met1")]
    along = MCON_HALF + nm(rule("m1.5"))
    across = MCON_HALF + nm(rule("791_m1.4"))
    return [Shape("mcon", -MCON_HALF, y - MCON_HALF, MCON_HALF, y + MCON_HALF, net, "via", band=trunk),
            Shape("met1", -along, y - across, along, y + across, net, "via", band=trunk)]


def run_y(found):
    return route.level_y(found.route.track, found.route.row)


def run_band(found):
    """The y extent of a net's trunk: li1 on a track, or met1 of minimum width on a track or over a row."""
    y = run_y(found)
    half = nm(rule("m1.1")) // 2 if found.route.jumper else HALF_LI
    return y - half, y + half


def neighbours(elements):
    """For each gate element and row, the widths of the gates beside it in the same run."""
    found = {}
    last = {}
    for index, element in enumerate(elements):
        if element.kind != "gate":
            continue
        for row, run in element.runs.items():
            width = element.column.finger(row).width
            if row in last and last[row][1] == run:
                before = last[row][0]
                found.setdefault((before, row), {})["right"] = width
                found.setdefault((index, row), {})["left"] = elements[before].column.finger(row).width
            last[row] = (index, run)
    return found


def run_gates(elements):
    """Gate elements of every diffusion run, with its start and end contact elements."""
    runs = {}
    for index, element in enumerate(elements):
        for row, strip in element.strips.items():
            entry = runs.setdefault(strip.run, {"row": row, "start": None, "end": None, "gates": []})
            if strip.start:
                entry["start"] = index
            if strip.end:
                entry["end"] = index
        if element.kind == "gate":
            for row, run in element.runs.items():
                runs.setdefault(run, {"row": row, "start": None, "end": None, "gates": []})["gates"].append(index)
    return runs


def end_widths(elements):
    """Width of the finger next to each run's start and end contact, by (element, row)."""
    found = {}
    for entry in run_gates(elements).values():
        gates = entry["gates"]
        row = entry["row"]
        if entry["start"] is not None:
            found[entry["start"], row] = elements[gates[0]].column.finger(row).width
        if entry["end"] is not None:
            found[entry["end"], row] = elements[gates[-1]].column.finger(row).width
    return found


def occupancy(routes):
    """The nets that fill each li1 place of the routed row."""
    taken = {}
    for name, found in routes.items():
        for place in found.route.li1:
            taken.setdefault(place, set()).add(name)
    return taken


def gate_li1(index, found, reach, level, taken, trunk):
    """li1 at a gate licon: the bar on to the run, and an enclosure that compaction may choose.

    li.5 wants 0.08 um of li1 past the licon on two opposite sides. A li1 trunk through the
    contact gives it left and right; otherwise a pad along the track (H) or the bar grown
    past the licon (V, only where no other net's li1 comes within li.3) gives it.
    """
    shapes = []
    net = found.net.name
    pad_y = contact_y(reach, level)
    if pad_y != level:
        low, high = gate_piece(reach, level)
        shapes.append(Shape("li1", -HALF_LI, low, HALF_LI, high, net, "bar", band=trunk))
    on_trunk = not found.route.jumper and pad_y == level
    first, last = found.span
    left = LICON // 2 if on_trunk and index > first else LI_PAD_X
    right = LICON // 2 if on_trunk and index < last else LI_PAD_X
    if left == right == LICON // 2:
        return shapes
    # a pad that would face the run closer than li.3 runs on into it, leaving no notch
    low, high = pad_y - HALF_LI, pad_y + HALF_LI
    if 0 < (level - HALF_LI) - high < LI_SPACE:
        high = level + HALF_LI
    if 0 < low - (level + HALF_LI) < LI_SPACE:
        low = level - HALF_LI
    across = Shape("li1", -left, low, right, high, net, "pad", band=trunk)

    grown = (pad_y - HALF_LI - LI_ENCLOSURE, pad_y + HALF_LI + LI_ENCLOSURE)
    others = {name for place in route.places(grown) for name in taken.get((index, place), ())} - {net}
    if others:
        return shapes + [across]
    choice = f"pad{index}"
    along = Shape("li1", -HALF_LI, grown[0], HALF_LI, grown[1], net, "pad", band=trunk, variant=(choice, 1))
    return shapes + [replace(across, variant=(choice, 0)), along]


def pin_shapes(found, choice, index, bar, access, trunk):
    """One of a pin's places: its li1 at its column, on a grid line or wider and within
    PIN_TOLERANCE of one, and the router's pad at the access row kept clear of our met1 (not
    drawn). Each of the two is a variant that compaction takes only for the pin it puts on the grid.
    """
    net = found.net.name
    low, high = bar
    if found.net.direction == "output":
        # the wide pin covers the whole strap and stub, so it leaves no notch against the run
        low, high = strap_extent(found, index)
    shapes = []
    for wide, half in ((0, HALF_LI), (1, LI_PAD_X)):
        variant = (f"{choice}.{wide}", 1)
        shapes.append(Shape("li1", -half, low, half, high, net, "pin", band=trunk, variant=variant))
        reach = ROUTER_PAD + wide * PIN_TOLERANCE
        shapes.append(Shape("met1", -reach, access - ROUTER_PAD, reach, access + ROUTER_PAD, None, "access",
                            variant=variant))
    return shapes


def strap_extent(found, index):
    """The y extent of a net's li1 at one of its contact columns."""
    extents = [route.piece(terminal, found.route.track, found.route.row)
               for terminal in found.net.terminals if terminal.element == index and terminal.kind in ("n", "p")]
    return min(e[0] for e in extents), max(e[1] for e in extents)


def pin_choices(routes, fixed):
    """Every place each port's pin may take, by element: (net, choice, bar, access)."""
    taken_li1 = occupancy(routes)
    taken_met1 = {}
    for name, found in routes.items():
        for place in found.route.met1:
            taken_met1.setdefault(place, set()).add(name)
    found_choices = {}
    for name, found in sorted(routes.items()):
        if found.route.pin is None:
            continue
        for number, (index, bar, access) in enumerate(route.spare_pins(found, taken_li1, taken_met1, fixed)):
            found_choices.setdefault(index, []).append((name, f"pin_{name}_{number}", bar, access))
    return found_choices


def pin_grid(choices):
    """The compaction's grid choices for each port: every place of its pin, narrow or wide."""
    groups = {}
    for index, found in sorted(choices.items()):
        for name, choice, _, _ in found:
            for wide, tolerance in ((0, 0), (1, PIN_TOLERANCE)):
                groups.setdefault(name, []).append(compact.Grid(index, tolerance, (f"{choice}.{wide}", 1)))
    return [groups[name] for name in sorted(groups)]


def element_shapes(elements, routes, choices):
    """Each element's shapes in local x, as the compaction model sees them."""
    beside = neighbours(elements)
    ends = end_widths(elements)
    taken = occupancy(routes)
    result = []
    for index, element in enumerate(elements):
        shapes = []

        def li_band(net):
            found = routes.get(net)
            if found is None or found.route.jumper:
                return None
            low, high = found.span
            return band(found.route.track) if low <= index <= high else None

        def met_band(net):
            found = routes.get(net)
            if found is None or not found.route.jumper:
                return None
            low, high = found.span
            return run_band(found) if low <= index <= high else None

        if element.kind == "contact":
            for row, strip in element.strips.items():
                shapes.extend(strip_shapes(index, row, strip, ends))
                if not strip.contacted:
                    continue
                if strip.net == RAILS[row]:
                    bottom, top = stub(row, None, rail=True)
                elif strip.net in routes:
                    found = routes[strip.net].route
                    bottom, top = route.piece(route.Terminal(index, row), found.track, found.row)
                else:
                    bottom, top = stub(row, None)
                shapes.append(Shape("li1", -HALF_LI, bottom, HALF_LI, top, strip.net, "strap",
                                    band=li_band(strip.net)))
        else:
            for contact in contacts_of(element.column):
                shapes.extend(contact_shapes(index, element, contact, routes, taken, beside,
                                             li_band(contact.net)))

        for name, choice, bar, access in choices.get(index, ()):
            shapes.extend(pin_shapes(routes[name], choice, index, bar, access, li_band(name)))

        # trunks passing through, and jumper stacks at terminals
        for name, found in routes.items():
            low, high = found.span
            if not low <= index <= high:
                continue
            y0, y1 = run_band(found)
            if found.route.jumper:
                shapes.append(Shape("met1", -HALF_LI, y0, HALF_LI, y1, name, "trunk", band=met_band(name)))
                if index in found.elements:
                    shapes.extend(via_shapes(name, run_y(found), run_band(found), low == high))
            else:
                shapes.append(Shape("li1", -HALF_LI, y0, HALF_LI, y1, name, "trunk", band=li_band(name)))
        result.append(shapes)
    return result


def strip_shapes(index, row, strip, ends):
    """A strip's diffusion end where its run starts or ends there, and its licon where it is contacted."""
    shapes = []
    if strip.start or strip.end:
        y0, y1 = diff_band(row, ends[index, row])
        shapes.append(Shape("diff", -DIFF_END, y0, DIFF_END, y1, None, f"{row}diff", frozenset({strip.run})))
    if strip.contacted:
        licon = (N_LICON_BOTTOM, N_LICON_BOTTOM + LICON) if row == "n" else (P_LICON_TOP - LICON, P_LICON_TOP)
        shapes.append(Shape("licon", -LICON // 2, licon[0], LICON // 2, licon[1], strip.net, "diff"))
    return shapes


def contact_shapes(index, element, contact, routes, taken, beside, trunk):
    """A gate contact's shapes: the poly of the fingers it gates, its pad, licon and li1.

    A column on one gate net is one poly line, whose width can change under the pad between
    the rows. A split-poly column has a pad for each row, lying across the column.
    """
    shapes = []
    net = contact.net
    level = run_y(routes[net])
    reach = contact.reach
    pad_y = contact_y(reach, level)
    shapes.extend(finger_shapes(index, element, contact, pad_y, beside))

    pad_x, pad_half = (SPLIT_PAD_X, SPLIT_PAD_Y) if contact.split else (POLY_PAD_X, POLY_PAD_Y)
    shapes.append(Shape("poly", -pad_x, pad_y - pad_half, pad_x, pad_y + pad_half, net, "pad"))
    shapes.append(Shape("licon", -LICON // 2, pad_y - LICON // 2, LICON // 2, pad_y + LICON // 2, net, "poly"))
    shapes.extend(gate_li1(index, routes[net], reach, level, taken, trunk))
    return shapes


def finger_shapes(index, element, contact, pad_y, beside, end=0, joins=frozenset()):
    """The gate, field poly and diffusion of each finger a contact gates, the field poly running
    end past the pad's centre at pad_y."""
    shapes = []
    for row in contact.rows:
        finger = element.column.finger(row)
        half = finger.length // 2
        run = element.runs[row]
        y0, y1 = diff_band(row, finger.width)
        if row == "n":
            gate = (y0 - POLY_END, y1)
            field = (y1, pad_y + end)
        else:
            gate = (y0, y1 + POLY_END)
            field = (pad_y - end, y0)
        shapes.append(Shape("poly", -half, gate[0], half, gate[1], contact.net, "gate", frozenset({run}), joins=joins))
        shapes.append(Shape("poly", -half, field[0], half, field[1], contact.net, "field", frozenset({run}),
                            joins=joins))
        shapes.append(Shape("diff", -half, y0, half, y1, None, f"{row}diff", frozenset({run})))
        # a wider finger keeps its full width poly.7 past its gate before the strip steps down
        sides = beside.get((index, row), {})
        if sides.get("left", finger.width) < finger.width:
            shapes.append(Shape("diff", -half - STEP_EXTENSION, y0, -half, y1, None, f"{row}diff",
                                frozenset({run})))
        if sides.get("right", finger.width) < finger.width:
            shapes.append(Shape("diff", half, y0, half + STEP_EXTENSION, y1, None, f"{row}diff",
                                frozenset({run})))
    return shapes


@dataclass
class Routed:
    route: route.Route
    net: route.Net

    @property
    def span(self):
        return self.net.span

    @property
    def elements(self):
        return self.net.elements


@dataclass
class Layout:
    name: str
    drawing: Drawing
    width: int
    pins: dict  # net -> list of li1 Rects
    solves: dict  # model -> summed solver counts over every round
    rounds: int  # placements proposed, the drawn one last
    nogoods: int  # routing nogoods added to placement
    placement: object = None  # the drawn row (grapl.place.Placement)


def check_devices(cell, sch):
    lvt = sorted(device.name for device in sch.devices if device.flavour == "nfet_01v8_lvt")
    if lvt:
        raise CellError(f"{cell}: {', '.join(lvt)} are nfet_01v8_lvt, and lvt rows are not drawn yet "
                        "(lvtn must keep LVTN_SIDE from both edges and start at LVTN_BOTTOM)")
    for device in sch.devices:
        width = nm(device.w / device.nf)
        limit = width_limit(device.kind, width)
        if limit:
            raise CellError(f"{cell}: {device.name}: a finger {width / 1000} um wide is {limit}")


def generate(path, budgets, spacings=compact.SPACINGS, settings=None):
    """Place, route, compact and draw the cell whose schematic is at path.

    settings (grapl.settings.Settings) names the routing model; without it the first is used.
    """
    if settings is not None and settings.routing == "second":
        return generate_second(path, budgets, settings, spacings)

    sch, ports = read_cell(path)
    cell = sch.name
    counts = {}
    answer = joint.place_and_route(sch, ports, budgets, counts)
    elements = answer.elements
    routes = {net.name: Routed(answer.routes[net.name], net) for net in answer.nets}
    choices = pin_choices(routes, fixed_places(elements))
    shapes = element_shapes(elements, routes, choices)
    on_grid = pin_grid(choices)
    # The width is proved with every choice open; then, with the choices of that answer held,
    # the columns are packed left, which is a far easier proof than both at once.
    narrowest, held = width(cell, shapes, on_grid, spacings, budgets, counts)
    xs, sites, variants = pack(cell, shapes, on_grid, spacings, budgets, counts, narrowest, held)
    shapes = [[shape for shape in element if chosen(shape, variants)] for element in shapes]

    drawing = draw(cell, elements, shapes, xs, sites * SITE, trunk_runs(routes), variants, choices)
    pins = {}
    for name in ports:
        pins[name] = [box for box in drawing.on("li1") if box.net == name]
    return Layout(cell, drawing, sites * SITE, pins, counts, len(answer.nogoods) + 1, len(answer.nogoods),
                  answer.placement)


def read_cell(path):
    """The schematic at path and its ports other than rails and wells, checked for drawing."""
    sch = schematic.read(path)
    check_devices(sch.name, sch)
    ports = [port for port in sch.ports if port not in RAILS.values() and port not in WELLS]
    for port in sch.ports:
        if port not in sch.nets() and port not in WELLS:
            raise CellError(f"{sch.name}: port {port} reaches no device")
    return sch, ports


def width(cell, shapes, on_grid, spacings, budgets, counts):
    """The least width in sites, with every choice open, and the choices of that answer."""
    widest, decode_width = compact.model(cell, shapes, on_grid, spacings=spacings, packed=False)
    narrowest = solve(widest, budgets["compact"], confirm=True)
    joint.tally(counts, "compact", narrowest)
    return narrowest, decode_width.choices(narrowest)


def pack(cell, shapes, on_grid, spacings, budgets, counts, narrowest, held):
    """x of every element packed left at the proved width, with the width's choices held."""
    compact_model, decode_x = compact.model(cell, shapes, on_grid, spacings=spacings, fixed=held)
    compacted = solve(compact_model, budgets["compact"], confirm=True)
    joint.tally(counts, "compact", compacted)
    xs, sites = decode_x(compacted)
    if sites != narrowest.cost:
        raise CellError(f"{cell}: compact: packing gives {sites} sites, the width model {narrowest.cost}")
    return xs, sites, decode_x.variants(compacted)


def generate_second(path, budgets, settings, spacings=compact.SPACINGS):
    """Place, route, compact and draw a cell in the second routing model, within its width budget.

    A row that routes but compacts wider than the budget goes back to placement as a nogood.
    """
    from grapl import cell2

    sch, ports = read_cell(path)
    cell = sch.name
    counts = {}
    kept = {}

    def accept(answer):
        shapes, choices = cell2.element_shapes(answer.elements, answer.routes)
        on_grid = pin_grid(choices)
        narrowest, held = width(cell, shapes, on_grid, spacings, budgets, counts)
        if narrowest.cost > settings.width_sites:
            counts["compact"].setdefault("refused_sites", []).append(narrowest.cost)
            return f"compacts to {narrowest.cost} sites"
        kept.update(shapes=shapes, choices=choices, on_grid=on_grid, narrowest=narrowest, held=held)
        return None

    answer = joint.place_and_route(sch, ports, budgets, counts, kind="second", width_sites=settings.width_sites,
                                   split=settings.split, accept=accept)
    shapes, choices, narrowest = kept["shapes"], kept["choices"], kept["narrowest"]
    xs, sites, variants = pack(cell, shapes, kept["on_grid"], spacings, budgets, counts, narrowest, kept["held"])
    shapes = [[shape for shape in element if chosen(shape, variants)] for element in shapes]
    drawing = draw(cell, answer.elements, shapes, xs, sites * SITE, cell2.trunk_runs(answer.routes), variants,
                   choices)
    pins = {name: [box for box in drawing.on("li1") if box.net == name] for name in ports}
    return Layout(cell, drawing, sites * SITE, pins, counts, len(answer.nogoods) + 1, len(answer.nogoods),
                  answer.placement)


def chosen(shape, variants):
    return shape.variant is None or variants[shape.variant[0]] == shape.variant[1]


def trunk_runs(routes):
    """(layer, first element, last element, y0, y1, net) of every routed net's trunk."""
    found = []
    for name, routed in sorted(routes.items()):
        low, high = routed.span
        y0, y1 = run_band(routed)
        if high > low or routed.route.jumper:
            found.append(("met1" if routed.route.jumper else "li1", low, high, y0, y1, name))
    return found


def draw(cell, elements, shapes, xs, width, trunks, variants, choices):
    d = Drawing(cell)
    um = 1000

    # row template
    d.rect("nwell", -NWELL_OVERHANG / um, NWELL_BOTTOM / um, (width + NWELL_OVERHANG) / um, NWELL_TOP / um)
    d.rect("nsdm", 0, NSDM_BOTTOM / um, width / um, NSDM_TOP / um)
    d.rect("psdm", 0, PSDM_BOTTOM / um, width / um, PSDM_TOP / um)
    d.rect("areaid_sc", 0, 0, width / um, HEIGHT / um)
    d.rect("hvtp", 0, HVTP_BOTTOM / um, width / um, HVTP_TOP / um)
    for net, y in (("VGND", 0), ("VPWR", HEIGHT)):
        d.rect("met1", 0, (y - RAIL_MET1) / um, width / um, (y + RAIL_MET1) / um, net)
        d.rect("li1", 0, (y - RAIL_LI1) / um, width / um, (y + RAIL_LI1) / um, net)
        for x in range(RAIL_OFFSET, width, RAIL_PITCH):
            d.rect("mcon", (x - LICON // 2) / um, (y - LICON // 2) / um, (x + LICON // 2) / um,
                   (y + LICON // 2) / um, net)
    d.label("met1", "VGND", RAIL_OFFSET / um, 0)
    d.label("met1", "VPWR", RAIL_OFFSET / um, HEIGHT / um)
    d.label("nwell", "VPB", RAIL_OFFSET / um, HEIGHT / um)
    d.label("pwell", "VNB", RAIL_OFFSET / um, 0)

    # diffusion: the shapes compaction saw, and the strips between them at the narrower width
    for run, entry in sorted(run_gates(elements).items()):
        row, gates = entry["row"], entry["gates"]
        if entry["start"] is None or entry["end"] is None or not gates:
            raise CellError(f"{cell}: diffusion run {run} is open")
        ends = [entry["start"], *gates, entry["end"]]
        for left, right in zip(ends, ends[1:]):
            widths = [elements[index].column.finger(row).width for index in (left, right)
                      if elements[index].kind == "gate"]
            y0, y1 = diff_band(row, min(widths))
            # columns that compaction put on one x leave no strip between them
            if xs[right] > xs[left]:
                d.rect("diff", xs[left] / um, y0 / um, xs[right] / um, y1 / um)
    for index, element_shapes_ in enumerate(shapes):
        for shape in element_shapes_:
            if shape.layer == "diff":
                d.rect("diff", (xs[index] + shape.x0) / um, shape.y0 / um, (xs[index] + shape.x1) / um,
                       shape.y1 / um)

    # column shapes
    for index, element_shapes_ in enumerate(shapes):
        for shape in element_shapes_:
            if shape.layer == "diff" or shape.kind in ("trunk", "access"):
                continue
            d.rect(shape.layer, (xs[index] + shape.x0) / um, shape.y0 / um, (xs[index] + shape.x1) / um,
                   shape.y1 / um, shape.net)

    # trunks
    for layer, low, high, y0, y1, name in trunks:
        # a poly strap ends at the centres of the gates it joins
        reach = 0 if layer == "poly" else HALF_LI
        d.rect(layer, (xs[low] - reach) / um, y0 / um, (xs[high] + reach) / um, y1 / um, name)

    # npc: the full-width edge band, and an inner band over gate licons (on poly, off diffusion) beyond it
    def touches(box, layer):
        return any(shape.x0 < box.x1 and box.x0 < shape.x1 and shape.y0 < box.y1 and box.y0 < shape.y1
                   for shape in d.on(layer))

    gate_licons, diffusion_licons = [], []
    for box in d.on("licon"):
        on_gate = touches(box, "poly") and not touches(box, "diff")
        (gate_licons if on_gate else diffusion_licons).append((box.x0, box.y0, box.x1, box.y1))
    try:
        npc = npc_shapes(width, gate_licons, diffusion_licons)
    except ValueError as error:
        raise CellError(f"{cell}: {error}") from None
    for x0, y0, x1, y1 in npc:
        d.rect("npc", x0 / um, y0 / um, x1 / um, y1 / um)

    # pin labels, on the grid point the router reaches
    for index, found in sorted(choices.items()):
        for name, choice, _, access in found:
            for wide, tolerance in ((0, 0), (1, PIN_TOLERANCE)):
                if not variants[f"{choice}.{wide}"]:
                    continue
                grid_x = RAIL_OFFSET + round((xs[index] - RAIL_OFFSET) / SITE) * SITE
                if abs(grid_x - xs[index]) > tolerance:
                    raise CellError(f"{cell}: pin {name} is on no grid column")
                d.label("li1", name, grid_x / um, access / um)
    return d
