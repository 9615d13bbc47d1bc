"""Small pair layouts with guard rings, on either kit's layers, for the ring check's tests."""

import klayout.db as db

from arlo_bank import kits

# the ring's contacts, the implants' and the well's overhangs, and the test devices' gates, in um
GEOMETRY = {
    "sky130": {"width": 0.41, "cut": 0.17, "pitch": 0.34, "cut_end": 0.06, "cut_layer": "licon", "ring_layers": ("li", "met1"),
               "implant_over": 0.125, "well_over": 0.18, "gate": 0.15, "endcap": 0.13, "device_implant": ("nsdm", 0.125)},
    "sg13g2": {"width": 0.4, "cut": 0.16, "pitch": 0.36, "cut_end": 0.07, "cut_layer": "cont", "ring_layers": ("met1",),
               "implant_over": 0.03, "well_over": 0.31, "gate": 0.13, "endcap": 0.18, "device_implant": None},
}
LEFT = (0.0, 0.0, 1.0, 0.65)
RIGHT = (2.0, 0.0, 3.0, 0.65)
AROUND_BOTH = (-1.0, -1.0, 4.0, 1.65)
LEFT_PLACE = "(0.000, 0.000; 1.000, 0.650) um"
RIGHT_PLACE = "(2.000, 0.000; 3.000, 0.650) um"


def units(*values):
    return [round(value * 1000) for value in values]


def box(x0, y0, x1, y1):
    return db.Box(*units(x0, y0, x1, y1))


class Drawing:
    def __init__(self, kit_name, name="cross_pair"):
        self.kit = kits.get(kit_name)
        self.geometry = GEOMETRY[kit_name]
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def add(self, layer, shapes, cell=None):
        target = (cell or self.cell).shapes(self.layout.layer(*self.kit.LAYERS[layer]))
        target.insert(shapes if isinstance(shapes, db.Region) else db.Region(shapes))

    def nmos(self, diffusion, cell=None):
        """Diffusion crossed by one gate, with the kit's n+ implant where it has one."""
        x0, y0, x1, y1 = diffusion
        middle, half, endcap = (x0 + x1) / 2, self.geometry["gate"] / 2, self.geometry["endcap"]
        self.add("diff", box(*diffusion), cell)
        self.add("poly", box(middle - half, y0 - endcap, middle + half, y1 + endcap), cell)
        if self.geometry["device_implant"]:
            layer, over = self.geometry["device_implant"]
            self.add(layer, box(x0 - over, y0 - over, x1 + over, y1 + over), cell)

    def ring(self, hole, width=None, gap=None, metal_gap=None, bare=None, implant="psdm", well=False, cut_layer=None, cell=None):
        """Four tap bars around hole with contacts along each side and the kit's metals over. gap cuts the tap,
        contacts and metals of one side one contact wide; metal_gap cuts metal 1 alone; bare leaves one side
        without contacts; implant=None leaves the p+ implant out."""
        geometry = self.geometry
        width = geometry["width"] if width is None else width
        x0, y0, x1, y1 = hole
        bars = {"left": box(x0 - width, y0, x0, y1), "right": box(x1, y0, x1 + width, y1),
                "bottom": box(x0 - width, y0 - width, x1 + width, y0), "top": box(x0 - width, y1, x1 + width, y1 + width)}
        tap = db.Region()
        for bar in bars.values():
            tap.insert(bar)
        tap.merge()

        # contacts along each bar's centre line
        size, pitch, end = units(geometry["cut"], geometry["pitch"], geometry["cut_end"])
        contacts = db.Region()
        for side, bar in bars.items():
            if side == bare:
                continue
            along_x = side in ("bottom", "top")
            start, stop = (bar.left, bar.right) if along_x else (bar.bottom, bar.top)
            centre = bar.center().y if along_x else bar.center().x
            for position in range(start + end, stop - end - size + 1, pitch):
                contacts.insert(db.Box(position, centre - size // 2, position + size, centre + size // 2) if along_x
                                else db.Box(centre - size // 2, position, centre + size // 2, position + size))

        def cut(side):
            bar, half, middle = bars[side], size // 2, bars[side].center()
            if side in ("bottom", "top"):
                return db.Region(db.Box(middle.x - half, bar.bottom - 10, middle.x + half, bar.top + 10))
            return db.Region(db.Box(bar.left - 10, middle.y - half, bar.right + 10, middle.y + half))

        opening = cut(gap) if gap else db.Region()
        metal_opening = cut(metal_gap) if metal_gap else db.Region()
        self.add("tap", tap - opening, cell)
        self.add(cut_layer or geometry["cut_layer"], contacts - opening, cell)
        for metal in geometry["ring_layers"]:
            self.add(metal, tap - opening - (metal_opening if metal == "met1" else db.Region()), cell)
        if implant:
            self.add(implant, tap.sized(units(geometry["implant_over"])[0]), cell)
        if well:
            self.add("nwell", tap.sized(units(geometry["well_over"])[0]), cell)

    def save(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


def pair(kit_name, ring_holes=(AROUND_BOTH,), name="cross_pair", **options):
    drawing = Drawing(kit_name, name)
    drawing.nmos(LEFT)
    drawing.nmos(RIGHT)
    for hole in ring_holes:
        drawing.ring(hole, **options)
    return drawing


def gds(tmp_path, drawing, name="cross_pair"):
    return drawing.save(tmp_path / "build" / drawing.kit.NAME / "gds" / f"{name}.gds")


def lines(result):
    return [str(finding) for finding in result.findings]
