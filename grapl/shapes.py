"""Rectangles on kit layers, with labels, and their GDS writer.

Coordinates are held as integer nanometres so that the 0.005 um manufacturing grid is
exact. Every drawn view (GDS, .mag, LEF) is written from one Drawing, so the views
cannot disagree on geometry.
"""

from dataclasses import dataclass, field

import datetime

import gdstk

from grapl.layers import LABELS, LAYERS, PINS

GRID = 5

# fixed GDS timestamp, so that a rebuild writes the same bytes
_EPOCH = datetime.datetime(2000, 1, 1)


def nm(um):
    value = round(um * 1000)
    if value % GRID:
        raise ValueError(f"{um} um is off the {GRID / 1000} um grid")
    return value


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str | None = None

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def moved(self, dx, dy):
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy, self.net)


@dataclass(frozen=True)
class Label:
    layer: str
    text: str
    x: int
    y: int


@dataclass
class Drawing:
    name: str
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def rect(self, layer, x0, y0, x1, y1, net=None):
        if layer not in LAYERS:
            raise KeyError(f"unknown layer {layer}")
        left, right = sorted((nm(x0), nm(x1)))
        bottom, top = sorted((nm(y0), nm(y1)))
        box = Rect(layer, left, bottom, right, top, net)
        if box.x0 == box.x1 or box.y0 == box.y1:
            raise ValueError(f"empty {layer} rectangle at {x0}, {y0}")
        self.rects.append(box)
        return box

    def add(self, box):
        self.rects.append(box)
        return box

    def label(self, layer, text, x, y):
        if layer not in LABELS:
            raise KeyError(f"no label purpose for {layer}")
        self.labels.append(Label(layer, text, nm(x), nm(y)))

    def extend(self, other, dx=0, dy=0):
        for box in other.rects:
            self.rects.append(box.moved(dx, dy))
        for label in other.labels:
            self.labels.append(Label(label.layer, label.text, label.x + dx, label.y + dy))

    def on(self, layer):
        return [box for box in self.rects if box.layer == layer]

    def bbox(self, layer=None):
        boxes = self.on(layer) if layer else self.rects
        return (min(b.x0 for b in boxes), min(b.y0 for b in boxes),
                max(b.x1 for b in boxes), max(b.y1 for b in boxes))

    def gds_cell(self, pins=()):
        cell = gdstk.Cell(self.name)
        for box in self.rects:
            layer = LAYERS[box.layer]
            cell.add(gdstk.rectangle((box.x0 / 1000, box.y0 / 1000), (box.x1 / 1000, box.y1 / 1000),
                                     layer=layer.gds, datatype=layer.datatype))
        for label in self.labels:
            gds_layer, texttype = LABELS[label.layer]
            cell.add(gdstk.Label(label.text, (label.x / 1000, label.y / 1000),
                                 layer=gds_layer, texttype=texttype))
        for box in pins:
            gds_layer, datatype = PINS[box.layer]
            cell.add(gdstk.rectangle((box.x0 / 1000, box.y0 / 1000), (box.x1 / 1000, box.y1 / 1000),
                                     layer=gds_layer, datatype=datatype))
        return cell

    def write_gds(self, path, pins=()):
        library = gdstk.Library("grapl", unit=1e-6, precision=1e-9)
        library.add(self.gds_cell(pins))
        library.write_gds(str(path), timestamp=_EPOCH)

