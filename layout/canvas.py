"""Drawing helpers shared by the block scripts: one top cell, the kit's PCells, boxes and tie rings."""

import os
import sys

pya = None

GRID = 0.005


def load_kit():
    """KLayout with the kit's PCells, loaded only to draw, so that a block's plan can be tested without the kit."""
    global pya
    if pya is not None:
        return pya
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    os.environ.setdefault("KLAYOUT_PATH", kit)
    sys.path[:0] = [os.path.join(kit, "python"), os.path.join(kit, "python", "pycell4klayout-api", "source", "python")]
    import pya as klayout
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    pya = klayout
    return pya


class Canvas:
    def __init__(self, name, layers):
        load_kit()
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layer = {layer: self.layout.layer(*number) for layer, number in layers.items()}
        self.cells = {}

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (round(value / GRID) * GRID for value in (x1, y1, x2, y2))
        self.top.shapes(self.layer[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def text(self, layer, name, x, y):
        self.top.shapes(self.layer[layer]).insert(pya.DText(name, x, y))

    def pcell(self, name, x, y, rotation=0, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"no PCell {name} {params}")
            self.cells[key] = cell
        cell = self.cells[key]
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, x, y)))
        return cell

    def via(self, bottom, top, x, y, columns=1, rows=1):
        self.pcell("via_stack", x, y, b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)

    def ring(self, kind, x1, y1, x2, y2, side):
        """Tie ring of four strips, with its own Metal1 drawn through the corners."""
        name = "ntap1" if kind == "n" else "ptap1"
        for left, bottom, right, top in ((x1, y1, x2, y1 + side), (x1, y2 - side, x2, y2),
                                         (x1, y1 + side, x1 + side, y2 - side), (x2 - side, y1 + side, x2, y2 - side)):
            self.pcell(name, left, bottom, w=f"{right - left:.2f}u", l=f"{top - bottom:.2f}u")
        inset = 0.08
        self.box("Metal1", x1 + inset, y1 + inset, x2 - inset, y1 + side - inset)
        self.box("Metal1", x1 + inset, y2 - side + inset, x2 - inset, y2 - inset)
        self.box("Metal1", x1 + inset, y1 + inset, x1 + side - inset, y2 - inset)
        self.box("Metal1", x2 - side + inset, y1 + inset, x2 - inset, y2 - inset)

    def write(self, path, label_layer):
        """Flatten and write. The PCells' own texts (sub!, well) would name nets, so only our labels stay."""
        self.top.flatten(True)
        for index in self.layout.layer_indexes():
            if index == self.layer[label_layer]:
                continue
            shapes = self.top.shapes(index)
            for shape in [shape for shape in shapes.each() if shape.is_text()]:
                shapes.erase(shape)
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)
        return self.top.dbbox()
