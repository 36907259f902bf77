"""GDS layer/datatype and Magic type for every kit layer that grapl draws."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Layer:
    name: str
    gds: int
    datatype: int
    magic: str | None


LAYERS = {
    layer.name: layer
    for layer in [
        Layer("nwell", 64, 20, "nwell"),
        Layer("diff", 65, 20, None),
        Layer("tap", 65, 44, None),
        Layer("poly", 66, 20, "poly"),
        Layer("licon", 66, 44, None),
        Layer("npc", 95, 20, None),
        Layer("li1", 67, 20, "locali"),
        Layer("mcon", 67, 44, "viali"),
        Layer("met1", 68, 20, "metal1"),
        Layer("nsdm", 93, 44, None),
        Layer("psdm", 94, 20, None),
        Layer("lvtn", 125, 44, None),
        Layer("hvtp", 78, 44, None),
        Layer("areaid_sc", 81, 4, None),
        Layer("boundary", 235, 4, None),
    ]
}

# label and pin purposes
LABELS = {
    "nwell": (64, 5),
    "pwell": (64, 59),
    "li1": (67, 5),
    "met1": (68, 5),
}
PINS = {
    "li1": (67, 16),
    "met1": (68, 16),
}


def gds(name):
    layer = LAYERS[name]
    return layer.gds, layer.datatype
