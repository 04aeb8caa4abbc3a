from pathlib import Path

import klayout.db as db

from fithel.views.text import TEMPLATES, write

CLASSES = {"tap": "CORE WELLTAP", "fill": "CORE SPACER"}


class LefError(Exception):
    pass


def um(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".") if value % 1000 else f"{value // 1000}"


def rect_text(box):
    return " ".join(um(v) for v in (box.left, box.bottom, box.right, box.top))


def write_site(template, path):
    site = template.values["site"]
    write(path, TEMPLATES.get_template("site.lef.j2").render(
        name=site["name"], site_class=site["class"], symmetry=site["symmetry"],
        width=um(template.row_site_width), height=um(template.row_height)))


def read_metal(gds, template):
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"{gds}: unreadable: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LefError(f"{gds}: {len(tops)} top cells, not one")
    top = tops[0]
    metal = layout.find_layer(*template.layers["metal1"])
    text = layout.find_layer(*template.layers["metal1_text"])
    boundary = layout.find_layer(*template.layers["boundary"])
    if top is None or metal is None or boundary is None:
        raise LefError(f"{gds}: no top cell, Metal1 or boundary")
    labels = []
    if text is not None:
        for shape in top.shapes(text).each():
            if shape.is_text():
                labels.append((shape.text.string, shape.text.trans.disp))
    pieces = db.Region(top.shapes(metal)).merged()
    return top.name, top.bbox_per_layer(boundary), labels, pieces


def rectangles(polygon):
    return sorted((p.bbox() for p in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)),
                  key=lambda b: (b.left, b.bottom, b.right, b.top))


def write_cell(name, gds, template, path, cell):
    top, size, labels, pieces = read_metal(gds, template)
    if top != name:
        raise LefError(f"{gds}: top cell {top}, not {name}")
    if size.left != 0 or size.bottom != 0:
        raise LefError(f"{gds}: boundary does not start at the origin")
    owner = {}
    placed = set()
    for polygon in pieces.each():
        hits = {label for label, point in labels if polygon.inside(point)}
        if len(hits) > 1:
            raise LefError(f"{name}: lef: one Metal1 piece carries labels {sorted(hits)}")
        placed |= hits
        owner.setdefault(hits.pop() if hits else None, []).append(polygon)
    stray = sorted({label for label, _ in labels} - placed)
    if stray:
        raise LefError(f"{name}: lef: labels {stray} lie on no Metal1")
    pins = []
    directions = {**{p: "INPUT" for p in cell.inputs}, **{p: "OUTPUT" for p in cell.outputs}}
    for pin in list(cell.inputs) + list(cell.outputs) + ["VDD", "VSS"]:
        if pin not in owner:
            raise LefError(f"{name}: lef: pin {pin} has no labelled Metal1")
        rects = [rect_text(b) for polygon in owner.pop(pin) for b in rectangles(polygon)]
        power = {"VDD": "POWER", "VSS": "GROUND"}.get(pin)
        pins.append({"name": pin, "direction": directions.get(pin, "INOUT"),
                     "use": power or "SIGNAL", "abutment": bool(power), "rects": rects})
    unknown = sorted(label for label in owner if label is not None)
    if unknown:
        raise LefError(f"{name}: lef: labels {unknown} are not pins of the cell")
    obstructions = [rect_text(b) for polygon in owner.get(None, []) for b in rectangles(polygon)]
    write(path, TEMPLATES.get_template("cell.lef.j2").render(
        name=name, macro_class=CLASSES.get(cell.function, "CORE"), width=um(size.right),
        height=um(size.top), site=template.values["site"]["name"], pins=pins,
        obstructions=obstructions))
