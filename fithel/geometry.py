from dataclasses import dataclass, field

RAILS = ("VDD", "VSS")


class GeometryError(Exception):
    pass


@dataclass(frozen=True)
class Box:
    left: int
    bottom: int
    right: int
    top: int

    def distance(self, other):
        dx = max(other.left - self.right, self.left - other.right, 0)
        dy = max(other.bottom - self.top, self.bottom - other.top, 0)
        if dx == 0 and dy == 0:
            return 0
        return (dx * dx + dy * dy) ** 0.5

    def overlaps(self, other):
        return (self.left < other.right and other.left < self.right
                and self.bottom < other.top and other.bottom < self.top)

    def touches(self, other):
        return (self.left <= other.right and other.left <= self.right
                and self.bottom <= other.top and other.bottom <= self.top)


@dataclass
class Strip:
    net: str
    row: str
    x: int
    box: Box
    contacts: list
    tracks: list


@dataclass
class Devices:
    width: int
    activ: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    strips: list = field(default_factory=list)
    gate_nets: list = field(default_factory=list)
    n_top: int = 0
    p_bottom: int = 0


def gate_box(template, x):
    # a gate's GatPoly across both rows, past each row's Activ by Gat.c
    half = template.device_gate_length // 2
    return Box(x - half, template.nmos_activ_bottom - template.device_gate_endcap,
               x + half, template.pmos_activ_top + template.device_gate_endcap)


def square(x, y, size):
    return Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def terminal_counts(devices):
    counts = {}
    for device in devices:
        for net in (device.drain, device.source, device.gate):
            counts[net] = counts.get(net, 0) + 1
    return counts


def needs_contact(net, counts, ports):
    # a diffusion shared by two series devices and nothing else needs no contact
    return counts[net] > 2 or net in RAILS or net in ports


def contact_stack(low, high, template):
    size, space = template.device_contact, template.device_contact_space
    count = (high - low - size) // (size + space) + 1
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    start = low + (high - low - used) // 2
    start -= start % template.kit_grid
    return [start + index * (size + space) for index in range(count)]


def snap_strip(box, template):
    # grow the strip over every track node closer than M1.b, so that no notch is left
    half, space = template.row_landing_height // 2, template.device_metal1_space
    tracks = []
    changed = True
    while changed:
        changed = False
        for k in template.signal_tracks():
            y = template.track(k)
            node = Box(box.left, y - half, box.right, y + half)
            if k in tracks:
                continue
            if box.touches(node) or box.distance(node) < space:
                tracks.append(k)
                box = Box(box.left, min(box.bottom, node.bottom), box.right, max(box.top, node.top))
                changed = True
    return box, sorted(tracks)


def build(placement, template):
    gates = placement.gates
    width = placement.sites * template.row_site_width
    result = Devices(width)
    step = template.device_activ_step
    half_gate = template.device_gate_length // 2
    enclosure = template.device_activ_enclosure
    size = template.device_contact
    least = size + 2 * enclosure
    offset = -(-template.device_contact_to_gate // template.grid_contact) * template.grid_contact
    base = {"n": template.nmos_activ_bottom, "p": template.pmos_activ_top}
    counts = terminal_counts(slot.device for row in placement.rows.values() for slot in row if slot)

    def span(kind, height):
        if kind == "n":
            return base["n"], base["n"] + height
        return base["p"] - height, base["p"]

    for kind, row in placement.rows.items():
        columns = len(row)
        regions = []
        for c, slot in enumerate(row):
            if slot is None:
                continue
            w = int(round(slot.device.width * 1000))
            if w > template.band(kind):
                raise GeometryError(f"{placement.cell}: geometry: finger {slot.device.name} of {w} nm is "
                                    f"wider than the {kind.upper()} band of {template.band(kind)} nm")
            low, high = span(kind, w)
            result.activ.append(Box(gates[c] - step, low, gates[c] + step, high))
        # left end, gaps, right end
        for c in range(columns + 1):
            left = row[c - 1] if c > 0 else None
            right = row[c] if c < columns else None
            if left and right and left.right == right.left:
                net = left.right
                contacted = needs_contact(net, counts, placement.ports)
                regions.append((c, net, contacted, left, right, None))
            else:
                if left:
                    regions.append((c, left.right, True, left, None, gates[c - 1] + offset))
                if right:
                    regions.append((c, right.left, True, None, right, gates[c] - offset))
        for c, net, contacted, left, right, end_x in regions:
            widths = [int(round(s.device.width * 1000)) for s in (left, right) if s]
            height = max(widths + ([least] if contacted else []))
            low, high = span(kind, height)
            if left and right:
                x = (gates[c - 1] + gates[c]) // 2
                lx = gates[c - 1] + (half_gate if widths[0] >= height else step)
                rx = gates[c] - (half_gate if widths[1] >= height else step)
            elif left:
                x = end_x
                lx = gates[c - 1] + (half_gate if widths[0] >= height else step)
                rx = x + size // 2 + enclosure
            else:
                x = end_x
                lx = x - size // 2 - enclosure
                rx = gates[c] - (half_gate if widths[0] >= height else step)
            result.activ.append(Box(lx, low, rx, high))
            if not contacted:
                continue
            ys = contact_stack(low + enclosure, high - enclosure, template)
            contacts = [Box(x - size // 2, y, x + size // 2, y + size) for y in ys]
            endcap = template.device_metal1_endcap
            bottom, top = ys[0] - endcap, ys[-1] + size + endcap
            rail = template.row_rail_width // 2
            if net == "VSS":
                bottom = -rail
            elif net == "VDD":
                top = template.row_height + rail
            box = Box(x - size // 2, bottom, x + size // 2, top)
            box, tracks = snap_strip(box, template)
            result.strips.append(Strip(net, kind, x, box, contacts, tracks))
    n_boxes = [b for b in result.activ if b.bottom == base["n"]]
    p_boxes = [b for b in result.activ if b.top == base["p"]]
    result.n_top = max(b.top for b in n_boxes)
    result.p_bottom = min(b.bottom for b in p_boxes)
    for c, x in enumerate(gates):
        net = (placement.rows["n"][c] or placement.rows["p"][c]).device.gate
        result.gates.append(x)
        result.gate_nets.append(net)
    return result
