# ------------------------------------------------------------------
# array_gds.py : composes an array's GDS from its leaf cells' GDS
# ------------------------------------------------------------------
# Run as: klayout -b -r tech/array_gds.py -rd mag=ARRAY.mag
#         -rd leaves=FOLDER -rd out=ARRAY.gds
#
# Magic's own gds write of a hierarchical .mag adds shapes to the
# parent cell where the children's implants interact, and these fill
# pSD gaps that a block, merged from the leaves' GDS, keeps. The array
# is therefore placed here from each leaf's GDS as written on its own,
# so drc sees what a placed row sees.

import os
import sys

import pya

METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)

# Magic transform (a b d e) to a KLayout rotation and mirror at x
ORIENTATIONS = {
    (1, 0, 0, 1): (0, False),
    (1, 0, 0, -1): (0, True),
    (-1, 0, 0, 1): (2, True),
    (-1, 0, 0, -1): (2, False),
}


class ArrayError(Exception):
    pass


def read_mag(path):
    if not os.path.isfile(path):
        raise ArrayError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or lines[0] != "magic":
        raise ArrayError(f"{path}: not a Magic layout (first line is not 'magic')")

    units = 0.01
    uses = []
    rects = []
    labels = []
    layer = None
    current = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "magscale":
                units = 0.01 * int(words[1]) / int(words[2])
            elif words[0] == "<<":
                layer = words[1]
            elif words[0] == "use":
                current = {"cell": words[1], "name": words[2], "transform": None}
                uses.append(current)
            elif words[0] == "transform" and current is not None:
                current["transform"] = [int(word) for word in words[1:7]]
                if len(current["transform"]) != 6:
                    raise ValueError("six values")
                current = None
            elif words[0] == "rect" and layer == "metal1":
                rects.append([int(word) for word in words[1:5]])
            elif words[0] == "rect" and layer != "checkpaint":
                raise ArrayError(f"{path}:{number}: top-cell paint on {layer}, which is not placed")
            elif words[0] == "rlabel":
                if words[1] != "metal1":
                    raise ArrayError(f"{path}:{number}: label {words[-1]} is on {words[1]}, not metal1")
                labels.append((words[-1], [int(word) for word in words[2:6]]))
        except (ValueError, IndexError):
            raise ArrayError(f"{path}:{number}: garbled line '{line}'")
    if not uses:
        raise ArrayError(f"{path}: no leaf cell is placed")
    for use in uses:
        if use["transform"] is None:
            raise ArrayError(f"{path}: {use['name']} has no transform")
    return units, uses, rects, labels


def compose(mag, leaves, out):
    units, uses, rects, labels = read_mag(mag)
    name = os.path.splitext(os.path.basename(mag))[0]
    layout = pya.Layout()
    layout.dbu = 0.001
    scale = round(units / layout.dbu)
    if abs(scale - units / layout.dbu) > 1e-6:
        raise ArrayError(f"{mag}: units of {units} um are no whole number of {layout.dbu} um")

    cells = {}
    for use in uses:
        cell = use["cell"]
        if cell in cells:
            continue
        path = os.path.join(leaves, cell + ".gds")
        if not os.path.isfile(path):
            raise ArrayError(f"{path}: no GDS of leaf cell {cell}")
        leaf = pya.Layout()
        leaf.read(path)
        if leaf.cell(cell) is None:
            raise ArrayError(f"{path} holds no cell named {cell}")
        target = layout.create_cell(cell)
        target.copy_tree(leaf.cell(cell))
        cells[cell] = target.cell_index()

    top = layout.create_cell(name)
    report = []
    for use in uses:
        a, b, c, d, e, f = use["transform"]
        key = (a, b, d, e)
        if key not in ORIENTATIONS:
            raise ArrayError(f"{mag}: {use['name']} has transform {use['transform']}, not a row orientation")
        rotation, mirror = ORIENTATIONS[key]
        trans = pya.Trans(rotation, mirror, c * scale, f * scale)
        top.insert(pya.CellInstArray(cells[use["cell"]], trans))
        report.append(f"{use['name']} {use['cell']} {c * units:.3f} {f * units:.3f} {'flipped' if e < 0 else 'normal'}")

    metal = layout.layer(*METAL1)
    pin = layout.layer(*METAL1_PIN)
    text = layout.layer(*METAL1_TEXT)
    for x1, y1, x2, y2 in rects:
        top.shapes(metal).insert(pya.Box(x1 * scale, y1 * scale, x2 * scale, y2 * scale))
    for label, (x1, y1, x2, y2) in labels:
        box = pya.Box(x1 * scale, y1 * scale, x2 * scale, y2 * scale)
        top.shapes(pin).insert(box)
        top.shapes(text).insert(pya.Text(label, pya.Trans(box.center().x, box.center().y)))
        report.append(f"label {label} {x1 * units:.3f} {y1 * units:.3f} {x2 * units:.3f} {y2 * units:.3f}")

    part = out + ".part"
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(part, options)
    os.replace(part, out)
    return report


def main():
    try:
        for key in ("mag", "leaves", "out"):
            if key not in globals():
                raise ArrayError(f"no -rd {key}=...")
        for line in compose(mag, leaves, out):
            print(line)
    except ArrayError as problem:
        print(f"array_gds: {problem}", file=sys.stderr)
        sys.exit(1)


main()
