import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from fithel import template as template_module

ROOT = Path(__file__).resolve().parent.parent
BULK = {"SG13_LV_NMOS": "VSS", "SG13_LV_PMOS": "VDD"}
TOLERANCE = 0.01
LINE = re.compile(r"\s*(\*.*|\.subckt(\s+\S+)+|\.ends\b.*|m\S*(\s+\S+){5}\s+w=\S+\s+l=\S+)?\s*", re.IGNORECASE)


class CheckError(Exception):
    pass


def read(path, reader, *options):
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    try:
        reader.read(str(path), *options)
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable: {error}") from None
    return reader


def read_layout(path, cell, t):
    layout = read(path, db.Layout())
    names = [top.name for top in layout.top_cells()]
    if names != [cell]:
        raise CheckError(f"{path}: top cells {names}, expected [{cell!r}]")
    top = layout.top_cell()
    if top.bbox().empty():
        raise CheckError(f"{path}: top cell {cell} is empty")
    layout.flatten(top.cell_index(), -1, True)
    layers = {key: layout.layer(*pair) for key, pair in t.layers.items()}
    return layout, top, layers


def read_schematic(path, cell):
    # the reader skips lines it does not know with a warning, so every line is matched here first
    text = path.read_text(errors="replace") if path.is_file() else ""
    for number, line in enumerate(text.splitlines(), 1):
        if not LINE.fullmatch(line):
            raise CheckError(f"{path}: line {number} is no .SUBCKT, M line or .ENDS: {line[:60]!r}")
    netlist = read(path, db.Netlist(), db.NetlistSpiceReader())
    circuit = netlist.circuit_by_name(cell)
    if circuit is None or not list(circuit.each_device()):
        raise CheckError(f"{path}: no subcircuit {cell} with devices")
    # the reader folds names to upper case; keep the spelling of the file for findings
    spelling = {word.upper(): word for word in text.split()}
    return netlist, circuit, spelling


def boxes(top, index):
    return [shape.bbox() for shape in top.shapes(index).each() if not shape.is_text()]


def grid_findings(layout, top, layers, t):
    findings = []
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                continue
            if any(p.x % t.kit_grid or p.y % t.kit_grid for p in shape.polygon.each_point_hull()):
                findings.append(f"off grid: {layout.get_info(index)} {shape} has an edge off the {t.kit_grid} nm grid")
            if index in (layers["metal1"], layers["metal1_pin"]) and not shape.polygon.is_box():
                findings.append(f"off grid: {layout.get_info(index)} {shape} is not a rectangle")
    return findings


def template_findings(top, layers, t):
    outline = boxes(top, layers["boundary"])
    if len(outline) != 1:
        return [f"off grid: {len(outline)} prBoundary shapes, expected 1"]
    tracks = [t.track(k) for k in range(t.row_height // t.row_metal1_pitch + 1)]
    rails, signal = (tracks[0], tracks[-1]), [t.track(k) for k in t.signal_tracks()]
    contacts, pins = boxes(top, layers["cont"]), boxes(top, layers["metal1_pin"])
    landing, rail, grid = t.row_landing_height, t.row_rail_width, t.grid_contact
    half, via_end = t.device_metal1_width // 2, t.device_via1 // 2 + t.device_via1_endcap

    def centred(box, centres, height):
        return (box.bottom + box.top) / 2 in centres and box.height() == height

    def is_rail(box):
        return centred(box, rails, rail) and (box.left, box.right) == (outline[0].left, outline[0].right)

    def is_pin(box):
        return centred(box, signal, landing) and all(
            (x - t.row_metal2_offset) % t.row_metal2_pitch == 0 for x in (box.left + via_end, box.right - via_end))

    def is_horizontal(box):
        return centred(box, signal, landing) and (box.left + half) % grid == 0 and (box.right - half) % grid == 0

    def is_vertical(box):
        return box.width() == 2 * half and (box.left + half) % grid == 0 and {box.bottom, box.top} <= set(tracks)

    def is_strip(box):
        # a strip ends at a track landing, at the rail's edge, or M1.c1 past its outer contacts
        inside = [c for c in contacts if box.contains(c.p1) and box.contains(c.p2)]
        if not inside or box.width() != t.device_contact or (box.left + t.device_contact // 2) % grid:
            return False
        lows = {y - landing // 2 for y in signal} | {y - rail // 2 for y in rails}
        highs = {y + landing // 2 for y in signal} | {y + rail // 2 for y in rails}
        return (box.bottom in lows | {min(c.bottom for c in inside) - t.device_metal1_endcap}
                and box.top in highs | {max(c.top for c in inside) + t.device_metal1_endcap})

    findings = [f"off grid: Metal1.pin {box} is neither a rail nor a pin of the template"
                for box in pins if not (is_rail(box) or is_pin(box))]
    return findings + [f"off grid: Metal1 {box} is no rail, wire or contact strip of the template"
                       for box in boxes(top, layers["metal1"]) if box not in pins
                       and not any(rule(box) for rule in (is_rail, is_horizontal, is_vertical, is_strip))]


def extract(layout, top, layers):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layer = {key: l2n.make_polygon_layer(layers[key], key)
             for key in ("activ", "gatpoly", "cont", "metal1", "metal1_pin", "psd", "nwell")}
    text = l2n.make_text_layer(layers["metal1_text"], "metal1_text")
    # bulk is left out of extraction: the cells hold no ties (TAP does), so check() puts each bulk on its rail by rule
    bulk = l2n.make_polygon_layer(layout.layer(), "bulk")
    actives = {"sg13_lv_pmos": layer["activ"] & layer["psd"] & layer["nwell"],
               "sg13_lv_nmos": layer["activ"] - layer["psd"] - layer["nwell"]}
    stray = [f"device mismatch: Activ {polygon.bbox()} is neither NMOS nor PMOS"
             for polygon in (layer["activ"] - actives["sg13_lv_pmos"] - actives["sg13_lv_nmos"]).each()]
    diffusions = [active - layer["gatpoly"] for active in actives.values()]
    for (model, active), diffusion in zip(actives.items(), diffusions):
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor(model),
                            {"SD": diffusion, "G": active & layer["gatpoly"], "P": layer["gatpoly"], "W": bulk})
    for conductor in [layer["gatpoly"], layer["cont"], layer["metal1"], layer["metal1_pin"], bulk] + diffusions:
        l2n.connect(conductor)
    for lower, upper in [(layer["gatpoly"], layer["cont"])] + [(d, layer["cont"]) for d in diffusions] + [
            (layer["cont"], layer["metal1"]), (layer["metal1"], layer["metal1_pin"]), (layer["metal1"], text)]:
        l2n.connect(lower, upper)
    l2n.extract_netlist()
    labels = {}
    for shape in top.shapes(layers["metal1_text"]).each():
        labels.setdefault(shape.text.string, []).append(l2n.probe_net(layer["metal1"], shape.text.trans.disp))
    return l2n, labels, stray


def label_findings(labels, ports):
    findings, names = [], {}
    for name, nets in sorted(labels.items()):
        pieces = {net.cluster_id for net in nets if net is not None}
        if None in nets:
            findings.append(f"open: label {name} lies on no Metal1")
        if len(pieces) > 1:
            findings.append(f"open: {name} is on {len(pieces)} unconnected pieces")
        for piece in pieces:
            names.setdefault(piece, set()).add(name)
        if name.upper() not in ports:
            findings.append(f"label {name} names no port of the schematic")
    findings += [f"short: {' and '.join(sorted(group))} are joined" for group in names.values() if len(group) > 1]
    findings += [f"open: port {ports[port]} has no label" for port in sorted(set(ports) - {n.upper() for n in labels})]
    return findings, names


def where(net):
    terminals = [f"{ref.terminal_def().name} of {ref.device().device_class().name} at {ref.device().trans.disp}"
                 for ref in net.each_terminal() if ref.terminal_def().name != "B"]
    return net.name or f"{net.expanded_name()} ({', '.join(terminals) or 'no device'})"


def describe(device, spelling):
    # the reader drops the M of the element name
    name = spelling.get("M" + device.name, "M" + device.name)
    return f"{name} (w={device.parameter('W'):.3f}u l={device.parameter('L'):.3f}u)"


def compare(layout_netlist, schematic, names, spelling):
    for device_class in list(layout_netlist.each_device_class()) + list(schematic.each_device_class()):
        equal = db.EqualDeviceParameters(device_class.parameter_id("W"), 0.0, TOLERANCE)
        device_class.equal_parameters = equal + db.EqualDeviceParameters(device_class.parameter_id("L"), 0.0, TOLERANCE)
    cross = db.NetlistCrossReference()
    same = db.NetlistComparer().compare(layout_netlist, schematic, cross)
    findings = []
    for pair in cross.each_circuit_pair():
        for net in cross.each_net_pair(pair):
            first, second = net.first(), net.second()
            name = second and spelling.get(second.name, second.name)
            if first is None:
                findings.append(f"net mismatch: schematic net {name} has no layout match")
            elif second is None:
                findings.append(f"net mismatch: layout net {where(first)} has no schematic match")
            elif {n.upper() for n in names.get(first.cluster_id, {second.name})} != {second.name.upper()}:
                findings.append(f"pin mismatch: label {' and '.join(sorted(names[first.cluster_id]))} lies on "
                                f"schematic net {name}")
        for device in cross.each_device_pair(pair):
            first, second = device.first(), device.second()
            if second is None:
                findings.append(f"device mismatch: layout device {first.expanded_name()} at {first.trans.disp} "
                                "has no schematic match")
            elif first is None:
                findings.append(f"device mismatch: {describe(second, spelling)} has no layout match")
            elif first.device_class().name.upper() != second.device_class().name.upper():
                model = second.device_class().name
                findings.append(f"device mismatch: {describe(second, spelling)} is a {spelling.get(model, model)} "
                                f"paired with a {first.device_class().name}")
            elif any(abs(first.parameter(p) - second.parameter(p)) > TOLERANCE * second.parameter(p) for p in "WL"):
                findings.append(f"size mismatch: {describe(second, spelling)} is "
                                f"w={first.parameter('W'):.3f}u l={first.parameter('L'):.3f}u in the layout")
            elif device.status() != db.NetlistCrossReference.Match:
                findings.append(f"device mismatch: {describe(second, spelling)} is connected otherwise in the layout")
    return findings + ([] if same or findings else ["mismatch: the comparer finds the netlists different"])


def check(cell, build, t):
    schematic, circuit, spelling = read_schematic(build / "cells" / cell / f"{cell}.cdl", cell)
    layout, top, layers = read_layout(build / "gds" / f"{cell}.gds", cell, t)
    findings = grid_findings(layout, top, layers, t) + template_findings(top, layers, t)
    # keep l2n referenced: its netlist and nets die with it
    l2n, labels, stray = extract(layout, top, layers)
    layout_netlist = l2n.netlist()
    ports = {pin.name().upper(): spelling.get(pin.name(), pin.name()) for pin in circuit.each_pin()}
    found, names = label_findings(labels, ports)
    findings += stray
    extracted = layout_netlist.circuit_by_name(cell)
    for device in list(extracted.each_device()):
        rail = [net for net in labels.get(BULK.get(device.device_class().name.upper(), ""), []) if net]
        if rail:
            device.connect_terminal(device.device_class().terminal_id("B"), rail[0])
    for netlist in (layout_netlist, schematic):
        netlist.combine_devices()
    layout_netlist.make_top_level_pins()
    layout_netlist.purge()
    counts = len(list(extracted.each_net())), len(list(circuit.each_net()))
    if counts[0] != counts[1]:
        kind = "short" if counts[0] < counts[1] else "open"
        found.append(f"{kind}: the layout has {counts[0]} nets where the schematic has {counts[1]}")
    found += compare(layout_netlist, schematic, names, spelling)
    return findings + list(dict.fromkeys(found))


def run(cell, build, root):
    verdict = build / "verdicts" / f"check.{cell}.txt"
    verdict.unlink(missing_ok=True)
    try:
        findings = check(cell, build, template_module.load(root / "template" / "fithel11t.toml"))
    except Exception as error:
        findings = [f"error: {error}" if isinstance(error, CheckError) else f"error: {type(error).__name__}: {error}"]
    status = "fail" if findings else "pass"
    verdict.parent.mkdir(parents=True, exist_ok=True)
    verdict.write_text("".join(f"{line}\n" for line in [status] + findings))
    print("".join(f"check: {cell}: {line}\n" for line in [status] + findings), end="")
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fithel.check")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    parser.add_argument("--root", type=Path, default=ROOT)
    args = parser.parse_args(argv)
    statuses = [run(cell, args.build, args.root) for cell in args.cells]
    return 1 if "fail" in statuses else 0


if __name__ == "__main__":
    sys.exit(main())
