"""LEF abstract of a generated cell, written from its drawing."""

from grapl.template import HEIGHT, NWELL_BOTTOM, NWELL_OVERHANG, NWELL_TOP, RAIL_MET1

SUPPLIES = {
    "VPWR": ("POWER", "met1"),
    "VGND": ("GROUND", "met1"),
    "VPB": ("POWER", "nwell"),
    "VNB": ("GROUND", "pwell"),
}


def um(value):
    return f"{value / 1000:.3f}"


def rect(box):
    return f"        RECT {um(box[0])} {um(box[1])} {um(box[2])} {um(box[3])} ;"


def directions(function, ports):
    """INPUT or OUTPUT for every signal port, as the cell's function names it.

    A pass device's input can touch only diffusion, so the drawing cannot tell the two apart.
    """
    signals = [port for port in ports if port not in SUPPLIES]
    found = {}
    for port in signals:
        if port in function.inputs:
            found[port] = "INPUT"
        elif port in function.outputs:
            found[port] = "OUTPUT"
        else:
            raise ValueError(f"{function.cell}: port {port} is not named in the cell's function")
    unported = [pin for pin in (*function.inputs, *function.outputs) if pin not in signals]
    if unported:
        raise ValueError(f"{function.cell}: the function names {', '.join(unported)}, "
                         "which the schematic has no signal port for")
    return found


def write(layout, path, ports, function):
    """ports: the schematic's port order; signal pins take their li1, supplies their rails."""
    if function.cell != layout.name:
        raise ValueError(f"{layout.name}: the function given is {function.cell}'s")
    pin_directions = directions(function, ports)
    width = layout.width
    drawing = layout.drawing
    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {layout.name}",
        "  CLASS CORE ;",
        f"  FOREIGN {layout.name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {um(width)} BY {um(HEIGHT)} ;",
        "  SYMMETRY X Y ;",
        "  SITE unithd ;",
    ]
    for port in ports:
        lines.append(f"  PIN {port}")
        if port in SUPPLIES:
            use, layer = SUPPLIES[port]
            lines += ["    DIRECTION INOUT ;", f"    USE {use} ;"]
            if layer == "met1":
                lines.append("    SHAPE ABUTMENT ;")
                y = 0 if port == "VGND" else HEIGHT
                shapes = [(0, y - RAIL_MET1, width, y + RAIL_MET1)]
            elif layer == "nwell":
                shapes = [(-NWELL_OVERHANG, NWELL_BOTTOM, width + NWELL_OVERHANG, NWELL_TOP)]
            else:
                shapes = [(0, 0, width, NWELL_BOTTOM)]
        else:
            if port not in layout.pins:
                raise ValueError(f"{layout.name}: port {port} has no pin")
            lines += [f"    DIRECTION {pin_directions[port]} ;", "    USE SIGNAL ;"]
            layer = "li1"
            shapes = [(b.x0, b.y0, b.x1, b.y1) for b in layout.pins[port]]
            if not shapes:
                raise ValueError(f"{layout.name}: pin {port} has no li1")
        lines += ["    PORT", f"      LAYER {layer} ;"]
        lines += [rect(box) for box in sorted(shapes)]
        lines += ["    END", f"  END {port}"]

    pinned = set(layout.pins)
    obstructions = {}
    for box in drawing.rects:
        if box.layer not in ("li1", "met1"):
            continue
        if box.layer == "li1" and box.net in pinned:
            continue
        if box.layer == "met1" and box.net in ("VPWR", "VGND") and box.x0 == 0 and box.x1 == width:
            continue
        obstructions.setdefault(box.layer, set()).add((box.x0, box.y0, box.x1, box.y1))
    lines.append("  OBS")
    for layer in ("li1", "met1"):
        if layer in obstructions:
            lines.append(f"      LAYER {layer} ;")
            lines += [rect(box) for box in sorted(obstructions[layer])]
    lines += ["  END", f"END {layout.name}", "", "END LIBRARY", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
