import os
import sys

import klayout.db as db

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(kit, "python"), os.path.join(kit, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "TopMetal2": (134, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0), "TopVia2": (133, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# cut above each metal: name, size, pitch, enclosure in the metal below, enclosure in the metal above
CUTS = {
    "Metal1": ("Via1", 0.19, 0.48, 0.05, 0.05),
    "Metal2": ("Via2", 0.19, 0.48, 0.05, 0.05),
    "Metal3": ("Via3", 0.19, 0.48, 0.05, 0.05),
    "Metal4": ("Via4", 0.19, 0.48, 0.05, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.84, 0.1, 0.42),
    "TopMetal1": ("TopVia2", 0.9, 1.96, 0.5, 0.5),
}
LABEL_LAYER = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25),
               "TopMetal1": (126, 25), "TopMetal2": (134, 25)}

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
top = None


def start(name):
    """Top cell that every primitive below draws into."""
    global top
    top = layout.create_cell(name)
    return top


def write(path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def region(*corners):
    """A box as a region in database units, for planes with slots cut out; none gives an empty one."""
    if not corners:
        return db.Region()
    x1, y1, x2, y2 = corners
    return db.Region(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).to_itype(layout.dbu))


def fill(layer, shapes):
    top.shapes(index[layer]).insert(shapes)


def cuts(layer, x1, y1, x2, y2, size, pitch):
    columns = int((x2 - x1 - size) / pitch + 1e-6) + 1
    rows = int((y2 - y1 - size) / pitch + 1e-6) + 1
    if x2 - x1 < size - 1e-6 or y2 - y1 < size - 1e-6:
        raise ValueError(f"no {layer} fits in {x1:.3f},{y1:.3f} {x2:.3f},{y2:.3f}")
    left = round((x1 + x2 - (columns - 1) * pitch - size) / 2 / 0.005) * 0.005
    bottom = round((y1 + y2 - (rows - 1) * pitch - size) / 2 / 0.005) * 0.005
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            box(layer, round(x, 3), round(y, 3), round(x + size, 3), round(y + size, 3))


def stack(x1, y1, x2, y2, lower, upper):
    """Metal on every level from lower to upper over the box, joined by cut arrays."""
    x1, x2 = min(x1, x2), max(x1, x2)
    y1, y2 = min(y1, y2), max(y1, y2)
    levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
    for metal in levels:
        box(metal, x1, y1, x2, y2)
    for metal in levels[:-1]:
        cut, size, pitch, below, above = CUTS[metal]
        margin = max(below, above)
        cuts(cut, x1 + margin, y1 + margin, x2 - margin, y2 - margin, size, pitch)


def label(metal, text, x, y):
    top.shapes(layout.layer(*LABEL_LAYER[metal])).insert(db.DText(text, db.DTrans(x, y)))


def place(kind, name, x, y, rotation=0, mirror=False, **params):
    """A kit PCell, its instance named after the schematic device it draws."""
    cell = layout.create_cell(kind, "SG13_dev", params)
    instance = top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, mirror, x, y)))
    instance.set_property("name", name)
    return cell


class Hbt:
    """npn13G2 placed by its first emitter; c and b are Metal1 strips, e the Metal2 strip."""

    def __init__(self, nx, x, y, name):
        place("npn13G2", name, x, y, Nx=nx)
        span = 1.85 * (nx - 1)
        self.nx, self.x, self.y = nx, x, y
        self.left, self.right = x - 3.35, x + span + 3.35
        self.bottom, self.top = y - 3.33, y + 3.78
        self.middle = x + span / 2
        self.c = (x - 0.925, y + 1.02, x + span + 0.925, y + 1.46)
        if nx == 1:
            self.c = (x - 0.925, y + 1.01, x + 0.925, y + 1.25)
        self.b = (x - 0.975, y - 1.26, x + span + 0.975, y - 1.02)
        self.e = (x - 0.925, y - 0.785, x + span + 0.925, y + 0.77)


def hbt_row(nx, x, y, names, gap=0.6):
    width = 1.85 * (nx - 1) + 6.7
    return [Hbt(nx, x + 3.35 + i * (width + gap), y, name) for i, name in enumerate(names)]


class Resistor:
    """rppd with its body from (x, y) to (x + w, y + l); bars are the Metal1 heads."""

    def __init__(self, w, l, x, y, name):
        place("rppd", name, x, y, w=f"{w}u", l=f"{l}u")
        self.x, self.y, self.w, self.l = x, y, w, l
        self.low = (x + 0.02, y - 0.43, x + w - 0.02, y - 0.13)
        self.high = (x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43)
        self.bottom, self.top = y - 0.61, y + l + 0.61


class Sink:
    """sg13_hv_nmos sink of ng fingers with sources (even strips) strapped low and drains (odd strips)
    strapped high on Metal2, and the gates joined by a contacted poly bar below the fingers."""

    def __init__(self, finger, count, x, y, name, l=0.5):
        place("nmosHV", name, x, y, w=f"{round(finger * count, 3)}u", l=f"{l}u", ng=count)
        pitch = l + 0.38
        right = x + pitch * count + 0.3
        self.x1, self.x2, self.y1, self.y2 = x, right, y, y + finger
        for strip in range(count + 1):
            centre = x + 0.15 + pitch * strip
            box("Metal1", centre - 0.15, y, centre + 0.15, y + finger)
            low, high = (y + 0.3, y + finger / 2 - 0.3) if strip % 2 == 0 else (y + finger / 2 + 0.3, y + finger - 0.3)
            cuts("Via1", centre - 0.095, low + 0.05, centre + 0.095, high - 0.05, 0.19, 0.48)
        self.source = (x, y + 0.3, right, y + finger / 2 - 0.3)
        self.drain = (x, y + finger / 2 + 0.3, right, y + finger - 0.3)
        box("Metal2", *self.source)
        box("Metal2", *self.drain)

        # gate bar
        gate_left, gate_right = x + 0.34, x + 0.34 + pitch * (count - 1) + l
        box("GatPoly", gate_left, y - 0.68, gate_right, y - 0.18)
        cuts("Cont", gate_left + 0.07, y - 0.61, gate_right - 0.07, y - 0.25, 0.16, 0.36)
        box("Metal1", gate_left, y - 0.53, gate_right, y - 0.33)
        box("ThickGateOx", x - 0.27, y - 1.0, right + 0.27, y + finger + 0.52)
        box("Metal1", gate_left, y - 0.9, gate_left + 1.5, y - 0.33)
        self.gate = (gate_left, y - 0.9, gate_left + 1.5, y - 0.33)

    def to_ground(self, y1, y2, left, right):
        """Sources up to a topmetal1 gnd bus over the source half of the fingers, out to the rails."""
        stack(self.x1 + 0.5, y1, self.x2 - 0.5, y2, "Metal2", "TopMetal1")
        box("TopMetal1", left, min(y1, y2 - 1.7), right, y2)

    def to_tap(self, tap_top, spacing=6.0):
        """Sources down to the tap strip below on Metal2 straps over the gate bar."""
        x = self.x1 + 2.5
        while x + 1.5 < self.x2:
            box("Metal2", x, tap_top - 0.9, x + 1.5, self.source[3])
            stack(x, tap_top - 0.9, x + 1.5, tap_top, "Metal1", "Metal2")
            x += spacing


def tap(x1, y1, x2, y2):
    """ptap1 strip tied to gnd; its Metal1 covers the box."""
    place("ptap1", "tap", x1, y1, w=f"{round(x2 - x1, 3)}u", l=f"{round(y2 - y1, 3)}u")
    box("Metal1", x1 + 0.23, y1 + 0.03, x2 - 0.23, y2 - 0.03)


def join(devices, pin):
    """Bridges one pin strip across the gaps of a row of devices."""
    metal = "Metal2" if pin == "e" else "Metal1"
    for first, second in zip(devices, devices[1:]):
        a, b = getattr(first, pin), getattr(second, pin)
        box(metal, a[2] - 0.1, a[1], b[0] + 0.1, a[3])
