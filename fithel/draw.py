from pathlib import Path

import klayout.db as db

from fithel.geometry import Box, contact_stack, gate_box, square


class DrawError(Exception):
    pass


class Canvas:
    def __init__(self, name, template):
        self.template = template
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(layer, datatype)
                       for key, (layer, datatype) in template.layers.items()}

    def box(self, layer, box):
        grid = self.template.kit_grid
        for value in (box.left, box.bottom, box.right, box.top):
            if value % grid:
                raise DrawError(f"{self.cell.name}: draw: {layer} edge at {value} nm is off the {grid} nm grid")
        if box.right <= box.left or box.top <= box.bottom:
            raise DrawError(f"{self.cell.name}: draw: empty {layer} box {box}")
        self.cell.shapes(self.layers[layer]).insert(db.Box(box.left, box.bottom, box.right, box.top))

    def label(self, text, x, y):
        self.cell.shapes(self.layers["metal1_text"]).insert(db.Text(text, db.Trans(x, y)))

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_suffix(".partial.gds")
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        # zero the timestamps so that a rebuild gives the same bytes
        options.gds2_write_timestamps = False
        self.layout.write(str(partial), options)
        partial.replace(path)


def frame(canvas, width, pmos=True):
    t = canvas.template
    height = t.row_height
    rail = t.row_rail_width // 2
    canvas.box("boundary", Box(0, 0, width, height))
    canvas.box("nwell", Box(-t.wells_nwell_overhang, t.wells_nwell_bottom,
                            width + t.wells_nwell_overhang, t.wells_nwell_top))
    if pmos:
        canvas.box("psd", Box(-t.wells_psd_overhang, t.wells_psd_bottom,
                              width + t.wells_psd_overhang, t.wells_psd_top))
    for net, y in (("VSS", 0), ("VDD", height)):
        rect = Box(0, y - rail, width, y + rail)
        canvas.box("metal1", rect)
        canvas.box("metal1_pin", rect)
        canvas.label(net, width // 2, y)


def metal1_rectangles(routing, template):
    grid_step = routing.step
    half = template.device_metal1_width // 2
    tall = template.row_landing_height // 2
    rects = []
    for (i, k), net in routing.nodes.items():
        x, y = i * grid_step, template.track(k)
        rects.append((net, Box(x - half, y - tall, x + half, y + tall)))
    for (i, j, k), net in routing.horizontal.items():
        y = template.track(k)
        rects.append((net, Box(i * grid_step - half, y - tall, j * grid_step + half, y + tall)))
    for (i, k), net in routing.vertical.items():
        x = i * grid_step
        rects.append((net, Box(x - half, template.track(k), x + half, template.track(k + 1))))
    return rects


def pin_boxes(routing, template):
    landing = template.device_via1 // 2 + template.device_via1_endcap
    half = template.row_landing_height // 2
    boxes = []
    for net, spans in routing.pins.items():
        for k, first, last in spans:
            y = template.track(k)
            boxes.append((net, Box(template.metal2_track(first) - landing, y - half,
                                   template.metal2_track(last) + landing, y + half)))
    return boxes


def logic_cell(name, devices, routing, template, path):
    canvas = Canvas(name, template)
    width = devices.width
    frame(canvas, width)
    for box in devices.activ:
        canvas.box("activ", box)
    for c, x in enumerate(devices.gates):
        canvas.box("gatpoly", gate_box(template, x))
        # a pad off its gate's centre overlaps the gate, and the two merge into the jog
        k, column = routing.pads[c]
        x, y = column * routing.step, template.track(k)
        canvas.box("gatpoly", square(x, y, template.device_pad))
        canvas.box("cont", square(x, y, template.device_contact))
    for strip in devices.strips:
        canvas.box("metal1", strip.box)
        for box in strip.contacts:
            canvas.box("cont", box)
    for net, box in metal1_rectangles(routing, template):
        canvas.box("metal1", box)
    for net, box in pin_boxes(routing, template):
        canvas.box("metal1", box)
        canvas.box("metal1_pin", box)
        canvas.label(net, (box.left + box.right) // 2, (box.top + box.bottom) // 2)
    check_area(canvas, template)
    canvas.write(path)
    return canvas


def check_area(canvas, template):
    least = round(template.device_metal1_area * 1e6)
    metal = db.Region(canvas.cell.begin_shapes_rec(canvas.layers["metal1"])).merged()
    for polygon in metal.each():
        if polygon.area() < least:
            raise DrawError(f"{canvas.cell.name}: draw: Metal1 piece {polygon.bbox()} is under M1.d")


def tap_cell(name, template, path):
    canvas = Canvas(name, template)
    width = template.tap_sites * template.row_site_width
    frame(canvas, width, pmos=False)
    side = template.side_activ
    enclosure = template.device_activ_enclosure
    size = template.device_contact
    tie = template.tap_substrate_tie_half
    psd = template.tap_substrate_psd_half
    overhang = template.tap_substrate_psd_overhang
    canvas.box("psd", Box(-overhang, -psd, width + overhang, psd))
    canvas.box("activ", Box(0, -tie, width, tie))
    for j in range(template.tap_sites):
        x = template.metal2_track(j)
        canvas.box("cont", Box(x - size // 2, -tie + enclosure, x + size // 2, tie - enclosure))
    xs = contact_stack(side + enclosure, width - side - enclosure, template)
    psd = template.wells_psd_overhang
    canvas.box("psd", Box(-psd, template.row_height - template.tap_psd_band, width + psd, template.row_height))
    low, high = template.tap_well_tie_bottom, template.tap_well_tie_top
    canvas.box("activ", Box(side, low, width - side, high))
    for x in xs:
        canvas.box("cont", Box(x, low + enclosure, x + size, high - enclosure))
    endcap = template.device_metal1_endcap
    rail = template.row_rail_width // 2
    canvas.box("metal1", Box(xs[0] - endcap, template.tap_well_tie_bottom + enclosure - endcap,
                             xs[-1] + size + endcap, template.row_height - rail))
    check_area(canvas, template)
    canvas.write(path)
    return canvas


def fill_cell(name, template, path, sites=1):
    canvas = Canvas(name, template)
    frame(canvas, sites * template.row_site_width)
    canvas.write(path)
    return canvas
