import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from fithel import template as template_module

ROOT = Path(__file__).resolve().parent.parent
RAILS = {"NMOS": "VSS", "PMOS": "VDD"}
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


def gate_findings(top, layers, t):
    # each GatPoly shape is a gate across both rows or a pad on a signal track around one contact, on the
    # gate grid and overlapping exactly one gate, whose centre lies at most one gate-grid step from the pad's
    shapes, contacts = boxes(top, layers["gatpoly"]), boxes(top, layers["cont"])
    bottom, top_edge = t.nmos_activ_bottom - t.device_gate_endcap, t.pmos_activ_top + t.device_gate_endcap
    half, size = t.device_gate_length // 2, t.device_pad
    signal = {t.track(k) for k in t.signal_tracks()}

    def is_gate(box):
        return box.width() == t.device_gate_length and (box.bottom, box.top) == (bottom, top_edge) and (
            box.left + half) % t.grid_gate == 0

    gates = [box for box in shapes if is_gate(box)]
    findings = []
    for box in shapes:
        if box in gates:
            continue
        centre = box.center()
        holes = [c for c in contacts if c.center() == centre and c.width() == c.height() == t.device_contact]
        owners = [gate for gate in gates if gate.overlaps(box)]
        if (box.width(), box.height()) != (size, size) or centre.y not in signal or centre.x % t.grid_gate or not holes:
            findings.append(f"off grid: GatPoly {box} is neither a gate nor a pad of the template")
        elif len(owners) != 1 or abs(owners[0].center().x - centre.x) > t.grid_gate:
            findings.append(f"off grid: GatPoly pad {box} is not on one gate within one gate-grid step of its centre")
    return findings


def extract(layout, top, layers):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layer = {key: l2n.make_polygon_layer(layers[key], key)
             for key in ("activ", "gatpoly", "cont", "metal1", "metal1_pin", "psd", "nwell")}
    text = l2n.make_text_layer(layers["metal1_text"], "metal1_text")
    # bulk is left out of extraction: the cells hold no ties (TAP does), so each schematic bulk must be its rail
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


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    gate: object
    source: object
    drain: object

    def key(self, mapping=None):
        image = (lambda net: net) if mapping is None else mapping.get
        return self.polarity, image(self.gate), frozenset((image(self.source), image(self.drain)))

    def nets(self):
        return {self.gate, self.source, self.drain}


def polarity(model):
    name = model.upper()
    return "NMOS" if name.endswith("NMOS") else "PMOS" if name.endswith("PMOS") else None


def signature(net, devices):
    # how many gates and diffusions of each polarity the net touches
    counts = {}
    for device in devices:
        for role, nets in (("gate", [device.gate]), ("diffusion", [device.source, device.drain])):
            for other in nets:
                if other == net:
                    counts[device.polarity, role] = counts.get((device.polarity, role), 0) + 1
    return tuple(sorted(counts.items()))


def match(layout, schematic, fixed, ports):
    # a one-to-one map of layout nets onto schematic nets, the labelled ones fixed, under which the layout's
    # devices are the schematic's; parallel fingers count once on both sides, as their sizes are not compared
    wanted = {device.key() for device in schematic}
    found = {device.key() for device in layout}
    layout_nets = set(fixed).union(*(device.nets() for device in layout))
    schematic_nets = set(ports).union(*(device.nets() for device in schematic))
    free = [net for net in layout_nets if net not in fixed]
    targets = schematic_nets - set(fixed.values())
    if len(found) != len(wanted) or len(free) != len(targets) or not set(fixed.values()) <= schematic_nets:
        return None
    mapping = dict(fixed)
    if len(set(mapping.values())) != len(mapping):
        return None
    shapes = {net: signature(net, layout) for net in free}
    candidates = {net: [target for target in targets if signature(target, schematic) == shapes[net]] for net in free}
    free.sort(key=lambda net: (len(candidates[net]), str(net)))
    touching = {net: [device for device in layout if net in device.nets()] for net in free}

    def consistent(net):
        for device in touching[net]:
            if device.nets() <= mapping.keys() and device.key(mapping) not in wanted:
                return False
        return True

    def assign(index, used):
        if index == len(free):
            return {device.key(mapping) for device in layout} == wanted
        net = free[index]
        for target in candidates[net]:
            if target in used:
                continue
            mapping[net] = target
            if consistent(net) and assign(index + 1, used | {target}):
                return True
            del mapping[net]
        return False

    if not all(device.key(mapping) in wanted for device in layout if device.nets() <= mapping.keys()):
        return None
    return dict(mapping) if assign(0, frozenset()) else None


def terminals(devices, net):
    return [f"{role} of {device.name}" for device in devices
            for role, other in (("D", device.drain), ("G", device.gate), ("S", device.source)) if other == net]


def renamed(devices, old, new):
    def net(name):
        return new if name == old else name
    return [Device(d.name, d.polarity, net(d.gate), net(d.source), net(d.drain)) for d in devices]


def counterpart(device, mapping, schematic):
    key = device.key(mapping)
    return next((other for other in schematic if other.key() == key), None)


def mismatch(layout, schematic, fixed, ports, spelling):
    # name the one difference that explains the mismatch: labels, a short, an open or a device
    def spelt(net):
        return spelling.get(net, net)

    free = match(layout, schematic, {}, ports)
    if free is not None:
        moved = [f"pin mismatch: label {spelt(port)} lies on schematic net {spelt(free[net])}"
                 for net, port in sorted(fixed.items(), key=lambda item: item[1]) if free.get(net, port) != port]
        if moved:
            return moved
    schematic_nets = sorted(set(ports).union(*(device.nets() for device in schematic)))
    for first in schematic_nets:
        for second in schematic_nets:
            if first >= second or (first in ports and second in ports):
                continue
            kept, gone = (first, second) if second not in ports else (second, first)
            if match(layout, renamed(schematic, gone, kept), fixed, ports) is not None:
                return [f"short: {spelt(first)} ({', '.join(terminals(schematic, first))}) and {spelt(second)} "
                        f"({', '.join(terminals(schematic, second))}) are joined in the layout"]
    layout_nets = sorted(set(fixed).union(*(device.nets() for device in layout)), key=str)
    for first in layout_nets:
        for second in layout_nets:
            if str(first) >= str(second) or (first in fixed and second in fixed):
                continue
            kept, gone = (first, second) if second not in fixed else (second, first)
            mapping = match(renamed(layout, gone, kept), schematic, fixed, ports)
            if mapping is None:
                continue
            net = mapping[kept]
            pieces = []
            for piece in (first, second):
                names = []
                for device in layout:
                    if piece in device.nets():
                        other = counterpart(renamed([device], gone, kept)[0], mapping, schematic)
                        names += terminals([other], net) if other else [device.name]
                pieces.append(", ".join(dict.fromkeys(names)))
            return [f"open: {spelt(net)} is in two pieces in the layout: {pieces[0]} apart from {pieces[1]}"]
    for device in layout:
        rest = [other for other in layout if other.key() != device.key()]
        if match(rest, schematic, fixed, ports) is not None:
            return [f"device mismatch: layout {device.name} has no schematic match"]
    for device in schematic:
        rest = [other for other in schematic if other.key() != device.key()]
        if match(layout, rest, fixed, ports) is not None:
            return [f"device mismatch: {device.name} has no layout match"]
    for device in schematic:
        rest = [other for other in schematic if other.key() != device.key()]
        for drawn in layout:
            if match([other for other in layout if other.key() != drawn.key()], rest, fixed, ports) is not None:
                return [f"device mismatch: {device.name} is drawn otherwise, as the layout {drawn.name}"]
    return ["mismatch: no assignment of the layout's unlabelled nets to the schematic's makes the devices agree"]


def schematic_devices(circuit, spelling):
    devices, findings = [], []
    for device in circuit.each_device():
        model = device.device_class().name
        # the reader drops the M of the element name
        name = spelling.get("M" + device.name, "M" + device.name)
        nets = {terminal: device.net_for_terminal(device.device_class().terminal_id(terminal)).name
                for terminal in "SGDB"}
        kind = polarity(model)
        if kind is None:
            findings.append(f"device mismatch: {name} is a {spelling.get(model, model)}, neither an NMOS nor a PMOS")
            continue
        if nets["B"] != RAILS[kind]:
            findings.append(f"bulk: {name} has its bulk on {spelling.get(nets['B'], nets['B'])}, where the layout "
                            f"ties the bulk of {'an' if kind == 'NMOS' else 'a'} {kind} to {RAILS[kind]}")
        devices.append(Device(name, kind, nets["G"], nets["S"], nets["D"]))
    return devices, findings


def layout_devices(circuit):
    devices = []
    for device in circuit.each_device():
        kind = polarity(device.device_class().name)
        nets = {terminal: device.net_for_terminal(device.device_class().terminal_id(terminal)).cluster_id
                for terminal in "SGD"}
        position = device.trans.disp
        devices.append(Device(f"{kind} at ({position.x:g}, {position.y:g})", kind, nets["G"], nets["S"], nets["D"]))
    return devices


def check(cell, build, t):
    schematic, circuit, spelling = read_schematic(build / "cells" / cell / f"{cell}.cdl", cell)
    layout, top, layers = read_layout(build / "gds" / f"{cell}.gds", cell, t)
    findings = (grid_findings(layout, top, layers, t) + template_findings(top, layers, t)
                + gate_findings(top, layers, t))
    # keep l2n referenced: its netlist and nets die with it
    l2n, labels, stray = extract(layout, top, layers)
    ports = {pin.name().upper(): spelling.get(pin.name(), pin.name()) for pin in circuit.each_pin()}
    found, names = label_findings(labels, ports)
    findings += stray
    wanted, bad = schematic_devices(circuit, spelling)
    found += bad
    drawn = layout_devices(l2n.netlist().circuit_by_name(cell))
    fixed = {net: next(iter(group)).upper() for net, group in names.items()
             if len(group) == 1 and next(iter(group)).upper() in ports}
    counts = (len(set(fixed).union(*(device.nets() for device in drawn))),
              len(set(ports).union(*(device.nets() for device in wanted))))
    if match(drawn, wanted, fixed, ports) is None:
        if counts[0] != counts[1]:
            kind = "short" if counts[0] < counts[1] else "open"
            found.append(f"{kind}: the layout has {counts[0]} nets where the schematic has {counts[1]}")
        found += mismatch(drawn, wanted, fixed, ports, spelling)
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
