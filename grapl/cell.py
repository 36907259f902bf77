"""Generate a standard cell's layout from its transistor schematic.

Placement orders the gate columns, routing gives each net a channel track, and compaction
fixes the x of every column; all three are solved by z3 and CP-SAT, which must agree. This
module turns the schematic into the elements those models see, then draws the solved cell
on the row template.
"""

from dataclasses import dataclass, field

from grapl import compact, place, route, schematic
from grapl.compact import Shape
from grapl.shapes import Drawing, nm
from grapl.template import (DIFF_END, HALF_LI, HEIGHT, HVTP_BOTTOM, HVTP_TOP, LI_PAD_X, LICON,
                            N_LICON_BOTTOM, NDIFF_BOTTOM, NSDM_BOTTOM, NSDM_TOP,
                            NWELL_BOTTOM, NWELL_OVERHANG, NWELL_TOP, P_LICON_TOP, PDIFF_TOP,
                            POLY_PAD_X, POLY_PAD_Y, PSDM_BOTTOM, PSDM_TOP, RAIL_LI1, RAIL_MET1,
                            RAIL_OFFSET, RAIL_PITCH, ROW_MET1, SITE, TRACKS, band, check_widths,
                            gate_tracks, npc_band, stub)
from grapl.rules import rule
from grapl.solve import Infeasible, solve
from grapl.vias import via_stack

RAILS = {"n": "VGND", "p": "VPWR"}
PLACEMENT_TRIES = 6
WELLS = ("VPB", "VNB")
POLY_END = nm(rule("poly.8"))


class CellError(Exception):
    pass


@dataclass
class Strip:
    row: str
    net: str
    run: str
    start: bool = False
    end: bool = False
    contacted: bool = False


@dataclass
class Element:
    kind: str  # "contact" or "gate"
    strips: dict = field(default_factory=dict)  # row -> Strip
    column: place.Column | None = None
    runs: dict = field(default_factory=dict)  # row -> run crossed by the gate


def elements_of(placement):
    """Contact and gate columns left to right, with breaks split into two contact columns."""
    result = []
    current = {"n": None, "p": None}
    count = {"n": 0, "p": 0}

    def new_run(row):
        count[row] += 1
        current[row] = f"{row}{count[row]}"
        return current[row]

    columns = placement.order
    for slot in range(len(columns) + 1):
        facing = {}
        for row, nets in (("n", placement.n), ("p", placement.p)):
            left = nets[slot - 1][1] if slot > 0 and nets[slot - 1] else None
            right = nets[slot][0] if slot < len(columns) and nets[slot] else None
            facing[row] = (left, right)
        shared = {row: left is not None and left == right for row, (left, right) in facing.items()}
        broken = any((left or right) and not shared[row] for row, (left, right) in facing.items())

        if not broken:
            element = Element("contact")
            for row, (left, _) in facing.items():
                if shared[row]:
                    element.strips[row] = Strip(row, left, current[row])
            result.append(element)
        else:
            ending = Element("contact")
            starting = Element("contact")
            for row, (left, right) in facing.items():
                if shared[row]:
                    ending.strips[row] = Strip(row, left, current[row])
                    continue
                if left is not None:
                    ending.strips[row] = Strip(row, left, current[row], end=True)
                    current[row] = None
                if right is not None:
                    starting.strips[row] = Strip(row, right, new_run(row), start=True)
            if any(left is not None for left, _ in facing.values()):
                result.append(ending)
            if any(right is not None for _, right in facing.values()):
                result.append(starting)

        if slot < len(columns):
            column = columns[slot]
            gate = Element("gate", column=column)
            for row in ("n", "p"):
                if getattr(column, row) is not None:
                    gate.runs[row] = current[row]
            result.append(gate)
    return result


def gate_net(column):
    nets = {finger.gate for finger in (column.p, column.n) if finger is not None}
    if len(nets) != 1:
        raise CellError(f"column {column.name} has gates on {sorted(nets)}; split poly is not drawn yet")
    return nets.pop()


def nets_of(cell, elements, ports):
    """Mark contacted strips and collect the nets that need routing."""
    terminals = {}
    for index, element in enumerate(elements):
        if element.kind == "gate":
            terminals.setdefault(gate_net(element.column), []).append(route.Terminal(index, "gate"))
        for row, strip in element.strips.items():
            terminals.setdefault(strip.net, []).append(route.Terminal(index, row))

    for index, element in enumerate(elements):
        for row, strip in element.strips.items():
            if strip.net in RAILS.values():
                if strip.net != RAILS[row]:
                    raise CellError(f"{cell}: {strip.net} on the {row} row is not drawn yet")
                strip.contacted = True
            elif len(terminals[strip.net]) > 1 or strip.net in ports:
                strip.contacted = True
            elif strip.start or strip.end:
                raise CellError(f"{cell}: net {strip.net} has one terminal and no port")

    nets = []
    for name, found in sorted(terminals.items()):
        if name in RAILS.values():
            if any(t.kind == "gate" for t in found):
                raise CellError(f"{cell}: gate tied to {name} is not drawn yet")
            continue
        contacted = [t for t in found
                     if t.kind == "gate" or elements[t.element].strips[t.kind].contacted]
        if len(contacted) < 2 and name not in ports:
            continue
        direction = None
        if name in ports:
            direction = "output" if any(t.kind != "gate" for t in contacted) else "input"
        nets.append(route.Net(name, contacted, direction))
    return nets


@dataclass
class Geometry:
    n_width: int
    p_width: int

    def diff_y(self, row):
        if row == "n":
            return NDIFF_BOTTOM, NDIFF_BOTTOM + self.n_width
        return PDIFF_TOP - self.p_width, PDIFF_TOP


def row_widths(cell, sch):
    widths = {"n": set(), "p": set()}
    for device in sch.devices:
        widths[device.kind].add(nm(device.w / device.nf))
    for row, found in widths.items():
        if len(found) != 1:
            raise CellError(f"{cell}: the row template draws one {row} width a cell, "
                            f"the schematic has {sorted(w / 1000 for w in found)}")
    n_width, p_width = widths["n"].pop(), widths["p"].pop()
    try:
        check_widths(n_width, p_width)
    except ValueError as error:
        raise CellError(f"{cell}: {error}") from None
    return Geometry(n_width, p_width)


def via_shapes(net, y, trunk):
    """A jumper's li1-to-met1 stack at (0, y), turned so that its met1 stretches along the run.

    Stretched across, the met1 pad would come within m1.2 of a met1 run on the next track.
    The li1 of the stack is left out, because the stub, strap or pad under it covers the cut.
    """
    scratch = Drawing("scratch")
    via_stack(scratch, 0.0, 0.0, net)
    return [Shape(box.layer, box.y0, y + box.x0, box.y1, y + box.x1, net, "via", band=trunk)
            for box in scratch.rects if box.layer in ("mcon", "met1")]


def run_y(found):
    if found.route.row is not None:
        return ROW_MET1[found.route.row]
    return TRACKS[found.route.track]


def run_band(found):
    """The y extent of a net's trunk: li1 on a track, or met1 of minimum width on a track or over a row."""
    y = run_y(found)
    half = nm(rule("m1.1")) // 2 if found.route.jumper else HALF_LI
    return y - half, y + half


def element_shapes(elements, routes, geometry, lengths):
    """Each element's shapes in local x, as the compaction model sees them."""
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
                y0, y1 = geometry.diff_y(row)
                if strip.start or strip.end:
                    shapes.append(Shape("diff", -DIFF_END, y0, DIFF_END, y1, None, "diff",
                                        frozenset({strip.run})))
                if not strip.contacted:
                    continue
                if row == "n":
                    licon = (N_LICON_BOTTOM, N_LICON_BOTTOM + LICON)
                else:
                    licon = (P_LICON_TOP - LICON, P_LICON_TOP)
                track = routes[strip.net].route.track if strip.net in routes else None
                bottom, top = stub(row, track, rail=strip.net == RAILS[row])
                shapes.append(Shape("licon", -LICON // 2, licon[0], LICON // 2, licon[1],
                                    strip.net, "diff"))
                shapes.append(Shape("li1", -HALF_LI, bottom, HALF_LI, top, strip.net, "strap",
                                    band=li_band(strip.net)))
        else:
            column = element.column
            net = gate_net(column)
            track = routes[net].route.track
            pad_y = TRACKS[track]
            # one poly line, whose width can change under the pad between the rows
            length = lengths[column.name]
            runs = frozenset(element.runs.values())
            if column.n:
                half = length["n"] // 2
                shapes.append(Shape("poly", -half, NDIFF_BOTTOM - POLY_END, half, pad_y, net, "gate", runs))
            if column.p:
                half = length["p"] // 2
                shapes.append(Shape("poly", -half, pad_y, half, PDIFF_TOP + POLY_END, net, "gate", runs))
            shapes.append(Shape("poly", -POLY_PAD_X, pad_y - POLY_PAD_Y, POLY_PAD_X, pad_y + POLY_PAD_Y,
                                net, "pad"))
            shapes.append(Shape("licon", -LICON // 2, pad_y - LICON // 2, LICON // 2, pad_y + LICON // 2,
                                net, "poly"))
            shapes.append(Shape("li1", -LI_PAD_X, pad_y - HALF_LI, LI_PAD_X, pad_y + HALF_LI, net, "pad",
                                band=li_band(net)))
            if routes[net].route.pin == index:
                low, high = routes[net].route.bar
                shapes.append(Shape("li1", -HALF_LI, low, HALF_LI, high, net, "pin", band=li_band(net)))

        # trunks passing through, and jumper stacks at terminals
        for name, found in routes.items():
            low, high = found.span
            if not low <= index <= high:
                continue
            y0, y1 = run_band(found)
            if found.route.jumper:
                shapes.append(Shape("met1", -HALF_LI, y0, HALF_LI, y1, name, "trunk", band=met_band(name)))
                if index in found.elements:
                    shapes.extend(via_shapes(name, run_y(found), run_band(found)))
            else:
                shapes.append(Shape("li1", -HALF_LI, y0, HALF_LI, y1, name, "trunk", band=li_band(name)))
        result.append(shapes)
    return result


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
    solves: dict  # model -> summed solver counts over every placement tried
    tried: int  # placements tried
    chosen: int  # the one drawn, counted from 0


def generate(path, budgets, spacings=compact.SPACINGS):
    """Place, route, compact and draw the cell whose schematic is at path."""

    sch = schematic.read(path)
    cell = sch.name
    lvt = sorted(device.name for device in sch.devices if device.flavour == "nfet_01v8_lvt")
    if lvt:
        raise CellError(f"{cell}: {', '.join(lvt)} are nfet_01v8_lvt, and lvt rows are not drawn yet "
                        "(lvtn must keep LVTN_SIDE from both edges and start at LVTN_BOTTOM)")
    geometry = row_widths(cell, sch)
    allowed = gate_tracks(geometry.n_width, geometry.p_width)
    ports = [port for port in sch.ports if port not in RAILS.values() and port not in WELLS]
    for port in sch.ports:
        if port not in sch.nets() and port not in WELLS:
            raise CellError(f"{cell}: port {port} reaches no device")

    by_name = {device.name: device for device in sch.devices}

    # Placement cannot see the channel, so the best few orders are each routed and
    # compacted, and the narrowest cell is kept (the first on a tie). An order whose
    # routing both solvers prove infeasible is passed over.
    excluded = []
    counts = {}
    best = None
    for attempt in range(PLACEMENT_TRIES):
        try:
            placement, placed = place.place(sch, budgets["place"], excluded)
        except Infeasible:
            break
        tally(counts, "place", placed)
        excluded.append([column.name for column in placement.order])
        elements = elements_of(placement)
        nets = nets_of(cell, elements, ports)
        route_model, decode_routes = route.model(cell, nets, allowed)
        try:
            routed_solution = solve(route_model, budgets["route"])
        except Infeasible as proof:
            tally(counts, "route", None, proof.counts)
            continue
        tally(counts, "route", routed_solution)
        chosen = decode_routes(routed_solution)
        routes = {net.name: Routed(chosen[net.name], net) for net in nets}
        shapes = element_shapes(elements, routes, geometry, gate_lengths(elements, by_name))
        on_grid = [found.route.pin_columns for _, found in sorted(routes.items()) if found.route.pin_columns]
        compact_model, decode_x = compact.model(cell, shapes, on_grid, spacings=spacings)
        compacted = solve(compact_model, budgets["compact"])
        tally(counts, "compact", compacted)
        xs, sites = decode_x(compacted)
        if best is None or sites < best[0]:
            best = (sites, attempt, elements, shapes, xs, routes)
    if best is None:
        raise CellError(f"{cell}: route: none of the best {len(excluded)} placements routes "
                        "in the channel (z3 and cp-sat agree)")
    sites, chosen_attempt, elements, shapes, xs, routes = best

    drawing = draw(cell, elements, shapes, xs, sites * SITE, routes, geometry, sch)
    pins = {}
    for name in ports:
        pins[name] = [box for box in drawing.on("li1") if box.net == name]
    return Layout(cell, drawing, sites * SITE, pins, counts, len(excluded), chosen_attempt)


def gate_lengths(elements, by_name):
    """Gate length of each column's n and p finger."""
    lengths = {}
    for element in elements:
        if element.kind == "gate":
            column = element.column
            lengths[column.name] = {row: nm(by_name[getattr(column, row).device].l)
                                     for row in ("n", "p") if getattr(column, row) is not None}
    return lengths


def tally(counts, model, solution, proof=None):
    """Add one solve's counts to the cell's totals; with no solution, the counts of an infeasibility proof."""
    total = counts.setdefault(model, {"solves": 0, "infeasible": 0, "z3_calls": 0, "z3_rlimit": 0,
                                      "cpsat_conflicts": 0, "cpsat_branches": 0})
    if solution is None:
        total["infeasible"] += 1
        for key, value in (proof or {}).items():
            total[key] += value
        return
    total["solves"] += 1
    total["z3_calls"] += solution.z3_calls
    total["z3_rlimit"] += solution.z3_rlimit
    total["cpsat_conflicts"] += solution.cpsat_conflicts
    total["cpsat_branches"] += solution.cpsat_branches


def draw(cell, elements, shapes, xs, width, routes, geometry, sch):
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

    # diffusion runs
    runs = {}
    for index, element in enumerate(elements):
        for row, strip in element.strips.items():
            if strip.start:
                runs.setdefault(strip.run, [row, None, None])[1] = xs[index]
            if strip.end:
                runs.setdefault(strip.run, [row, None, None])[2] = xs[index]
    for run, (row, left, right) in sorted(runs.items()):
        if left is None or right is None:
            raise CellError(f"{cell}: diffusion run {run} is open")
        y0, y1 = geometry.diff_y(row)
        d.rect("diff", (left - DIFF_END) / um, y0 / um, (right + DIFF_END) / um, y1 / um)

    # column shapes
    for index, element_shapes_ in enumerate(shapes):
        for shape in element_shapes_:
            if shape.layer == "diff" or shape.kind == "trunk":
                continue
            d.rect(shape.layer, (xs[index] + shape.x0) / um, shape.y0 / um, (xs[index] + shape.x1) / um,
                   shape.y1 / um, shape.net)

    # trunks
    for name, found in sorted(routes.items()):
        low, high = found.span
        y0, y1 = run_band(found)
        layer = "met1" if found.route.jumper else "li1"
        if high > low or found.route.jumper:
            d.rect(layer, (xs[low] - HALF_LI) / um, y0 / um, (xs[high] + HALF_LI) / um, y1 / um, name)

    # npc, full width, over the edge band and every gate licon drawn (on poly, off diffusion)
    def touches(box, layer):
        return any(shape.x0 < box.x1 and box.x0 < shape.x1 and shape.y0 < box.y1 and box.y0 < shape.y1
                   for shape in d.on(layer))

    gate_licons, diffusion_licons = [], []
    for box in d.on("licon"):
        on_gate = touches(box, "poly") and not touches(box, "diff")
        (gate_licons if on_gate else diffusion_licons).append((box.y0, box.y1))
    try:
        npc_bottom, npc_top = npc_band(gate_licons, diffusion_licons)
    except ValueError as error:
        raise CellError(f"{cell}: {error}") from None
    d.rect("npc", 0, npc_bottom / um, width / um, npc_top / um)

    # pin labels, on the column that compaction put on the grid
    for name, found in sorted(routes.items()):
        columns = [index for index in found.route.pin_columns if (xs[index] - RAIL_OFFSET) % SITE == 0]
        if not found.route.pin_columns:
            continue
        if not columns:
            raise CellError(f"{cell}: pin {name} is on no grid column")
        x = xs[columns[0]]
        y = TRACKS[found.route.track]
        d.label("li1", name, x / um, y / um)
    return d
