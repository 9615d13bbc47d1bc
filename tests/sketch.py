"""Small layouts that the layout checks' tests draw for themselves."""

import klayout.db as db

from arlo_bank import kits

KIT = kits.get("sky130")


def units(*values):
    return [round(value * 1000) for value in values]


class Sketch:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def add(self, layer, shape):
        """A box (x0, y0, x1, y1) in um on a kit layer."""
        self.cell.shapes(self.layout.layer(*KIT.LAYERS[layer])).insert(db.Box(*units(*shape)))

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


def gds_tree(root, drawings):
    """A project tree whose build/sky130/gds/ holds each drawing under its cell's name."""
    for name, drawing in drawings.items():
        drawing.write(root / "build" / "sky130" / "gds" / f"{name}.gds")
    return root


def text(result):
    return [str(finding) for finding in result.findings]
