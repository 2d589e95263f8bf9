from collections import defaultdict

import klayout.db as db

from .rules_sky130 import GRID, LABELS, LAYERS

STEP = round(GRID * 1000)


def snap(value):
    """Round a length in nm down onto the manufacturing grid."""
    return int(value) // STEP * STEP


def snap_up(value):
    """Round a length in nm up onto the manufacturing grid."""
    return -int(-value // STEP) * STEP


def to_nm(microns):
    """A drawn size in nm, on the grid."""
    return round(microns * 1000 / STEP) * STEP


class Canvas:
    """Rectangles by layer name and net labels, all in nm."""

    def __init__(self):
        self.boxes = defaultdict(list)
        self.labels = []

    def box(self, layer, left, bottom, right, top):
        if layer not in LAYERS:
            raise KeyError(f"no GDS layer for {layer}")
        if right <= left or top <= bottom:
            raise ValueError(f"empty {layer} box ({left}, {bottom}, {right}, {top})")
        shape = db.Box(left, bottom, right, top)
        self.boxes[layer].append(shape)
        return shape

    def square(self, layer, x, y, size):
        half = size // 2
        return self.box(layer, x - half, y - half, x - half + size, y - half + size)

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))

    def region(self, layer):
        return db.Region(self.boxes.get(layer, [])).merged()

    @property
    def outline(self):
        return sum((box for boxes in self.boxes.values() for box in boxes), db.Box())

    def cell(self, layout, name):
        cell = layout.create_cell(name)
        for layer in self.boxes:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(self.region(layer))
        for layer, text, x, y in self.labels:
            cell.shapes(layout.layer(*LABELS[layer])).insert(db.Text(text, x, y))
        return cell

    def write(self, path, name):
        layout = db.Layout()
        layout.dbu = 0.001
        self.cell(layout, name)
        layout.write(str(path))
        return path
