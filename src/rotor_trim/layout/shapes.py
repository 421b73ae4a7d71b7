"""Drawing canvas"""

from __future__ import annotations

import klayout.db as db

from .rules import GRID, LAYERS, nm


class Canvas:
    """Boxes and texts in nanometres, written straight into one cell."""

    def __init__(self, layout: db.Layout, cell: db.Cell):
        self.layout = layout
        self.cell = cell
        self._shapes = {}

    def shapes(self, layer: str) -> db.Shapes:
        if layer not in self._shapes:
            self._shapes[layer] = self.cell.shapes(self.layout.layer(*LAYERS[layer]))
        return self._shapes[layer]

    def region(self, layer: str) -> db.Region:
        return db.Region(self.shapes(layer))

    def box(self, layer: str, left: int, bottom: int, right: int, top: int) -> db.Box:
        for value in (left, bottom, right, top):
            if value % GRID:
                raise ValueError(f"{layer} edge at {value} nm is off the {GRID} nm grid")
        shape = db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        self.shapes(layer).insert(shape)
        return shape

    def centred(self, layer: str, x: int, y: int, width: int, height: int) -> db.Box:
        return self.box(layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    def text(self, layer: str, string: str, x: int, y: int):
        self.shapes(layer).insert(db.Text(string, db.Trans(x, y)))

    # Cuts, square and centred on a point

    def licon(self, x: int, y: int):
        self.centred("licon", x, y, nm("licon.1"), nm("licon.1"))

    def mcon(self, x: int, y: int):
        self.centred("mcon", x, y, nm("ct.1"), nm("ct.1"))

    def via(self, x: int, y: int):
        self.centred("via", x, y, nm("via.1a"), nm("via.1a"))

    def via2(self, x: int, y: int):
        self.centred("via2", x, y, nm("via2.1a"), nm("via2.1a"))
