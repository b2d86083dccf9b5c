import re
import unittest
from pathlib import Path

import klayout.db as db

BUILD = Path(__file__).resolve().parent.parent / "build" / "layout"
LEF = BUILD / "roval.lef"
GDS = BUILD / "roval.gds"

# GDS layers: metal and cut layers from metal1 up, the MIM's top plate and metal3 labels
METALS = [(68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)]
CAPM = (89, 44)
METAL3_LABEL = (70, 5)


def met5_cover(lef, dbu):
    """Metal5 that the LEF withholds from the SoC: its obstructions and any supply pin on metal5.
    A statement on metal5 that is not a plain RECT is an error."""
    cover = db.Region()
    blocks = re.findall(r"^\s*(?:OBS|PIN (?:VDD|VSS))\b(.*?)^\s*END\b", lef, re.M | re.S)
    for block in blocks:
        for layer in re.split(r"\bLAYER\s+", block)[1:]:
            name, _, shapes = layer.partition(";")
            if name.strip() != "met5":
                continue
            for statement in filter(None, (part.strip() for part in shapes.split(";"))):
                if statement.split()[0] in ("PORT", "END"):
                    continue
                rect = re.fullmatch(r"RECT((?:\s+-?\d+(?:\.\d+)?){4})", statement)
                if not rect:
                    raise ValueError(f"unread metal5 statement in the LEF: {statement!r}")
                cover.insert(db.DBox(*map(float, rect.group(1).split())).to_itype(dbu))
    return cover


def guarded_parts(layout):
    """The core's extent, CH's top plates and every metal shape of PGH, in the macro's frame."""
    top = layout.top_cell()

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(db.RecursiveShapeIterator(layout, top, index)).merged()

    parts = {}
    for name, leaf in (("core", "roval_core"), ("CH", "roval_hold")):
        cell = layout.cell(leaf)
        if cell is None:
            raise AssertionError(f"{GDS} holds no {leaf}")
        found = db.Region()
        for instance in top.each_inst():
            if instance.cell_index == cell.cell_index():
                found.insert(cell.bbox().transformed(instance.cplx_trans))
        if found.is_empty():
            raise AssertionError(f"{leaf} is not placed in the macro")
        parts[name] = found if name == "core" else region(CAPM) & found
    if parts["CH"].is_empty():
        raise AssertionError("no MIM top plate found in the hold")

    # PGH: from its label on the top cell's metal3, through every via, down to metal1
    label = layout.find_layer(*METAL3_LABEL)
    texts = [] if label is None else [shape.text for shape in top.shapes(label).each() if shape.is_text()]
    spots = db.Region([db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1) for text in texts if text.string == "pgh"])
    if spots.is_empty():
        raise AssertionError("no label pgh on metal3 in the macro's top cell")
    layers = [region(layer) for layer in METALS]
    layers[5] -= region(CAPM)  # a via3 on a MIM's top plate does not touch the metal3 below
    net = [db.Region() for _ in layers]
    net[4] = layers[4].interacting(spots)
    while True:
        grown = []
        for index, layer in enumerate(layers):
            touching = net[max(index - 1, 0)] + net[index] + net[min(index + 1, len(net) - 1)]
            grown.append(layer.interacting(touching))
        if [part.count() for part in grown] == [part.count() for part in net]:
            break
        net = grown
    parts["PGH"] = net[0] + net[2] + net[4] + net[6]
    return parts


def uncovered(lef, layout):
    """Area in um² of each guarded part that no metal5 obstruction or supply pin covers."""
    cover = met5_cover(lef, layout.dbu)
    return {name: (part - cover).area() * layout.dbu ** 2 for name, part in guarded_parts(layout).items()}


class Metal5(unittest.TestCase):

    def setUp(self):
        for path in (LEF, GDS):
            if not path.is_file():
                self.fail(f"{path} is missing: make layout builds it")
        self.lef = LEF.read_text()
        self.layout = db.Layout()
        self.layout.read(str(GDS))

    def test_core_hold_and_pgh_are_covered(self):
        parts = guarded_parts(self.layout)
        self.assertGreater(parts["PGH"].area() * self.layout.dbu ** 2, 50, "PGH's traced metal is too small to be the net")
        for name, area in uncovered(self.lef, self.layout).items():
            with self.subTest(name):
                self.assertEqual(area, 0, f"{area:.1f} um² of {name} lies under open metal5")

    def test_lef_without_metal5_fails(self):
        bare = re.sub(r"^\s*LAYER met5 ;\n(\s*RECT [^\n]*\n)+", "", self.lef, flags=re.M)
        self.assertNotEqual(bare, self.lef)
        self.assertTrue(all(area > 0 for area in uncovered(bare, self.layout).values()))

    def test_obstruction_over_the_core_alone_fails(self):
        core = guarded_parts(self.layout)["core"].bbox().to_dtype(self.layout.dbu)
        rect = f"RECT {core.left:.3f} {core.bottom:.3f} {core.right:.3f} {core.top:.3f} ;"
        partial = re.sub(r"(LAYER met5 ;\n\s*)RECT [^\n]*", lambda match: match.group(1) + rect, self.lef)
        areas = uncovered(partial, self.layout)
        self.assertEqual(areas["core"], 0)
        self.assertGreater(areas["CH"], 0)
        self.assertGreater(areas["PGH"], 0)

    def test_garbled_rect_fails(self):
        garbled = re.sub(r"(LAYER met5 ;\n\s*RECT [-\d.]+) ", r"\1x ", self.lef)
        self.assertNotEqual(garbled, self.lef)
        with self.assertRaises(ValueError):
            uncovered(garbled, self.layout)


if __name__ == "__main__":
    unittest.main()
