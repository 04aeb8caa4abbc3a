import re
import sys
from dataclasses import dataclass
from pathlib import Path

from fithel import spec

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
ROOT = Path(__file__).resolve().parent.parent


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    model: str
    width: float
    length: float

    @property
    def bulk(self):
        return "VSS" if self.model == NMOS else "VDD"

    @property
    def kind(self):
        return "n" if self.model == NMOS else "p"


# set networks by (m, n), as series and parallel groups of input positions; a cell with m = n
# has one series stack, and the others are factored as in the paper's gates
SET_NETWORKS = {
    (2, 3): ("parallel", [("series", [0, ("parallel", [1, 2])]), ("series", [1, 2])]),
    (3, 4): ("parallel", [("series", [0, 1, ("parallel", [2, 3])]),
                          ("series", [2, 3, ("parallel", [0, 1])])]),
}


# the role of every device that the schematic writes, by its name; stacks are numbered
ROLES = {"MN0": "inverter", "MP0": "inverter", "MNO": "output", "MPO": "output",
         "MNK": "keeper", "MPK": "keeper", "MNSR": "reset foot", "MPRR": "reset pull-up",
         "MNRN": "reset inverter", "MPRN": "reset inverter"}
STACKS = {"MNS": "set", "MPR": "reset", "MNG": "keeper gate", "MNN": "nor", "MPN": "nor"}


def role(name):
    if name in ROLES:
        return ROLES[name]
    match = re.fullmatch(r"([A-Z]+?)(\d+)", name)
    if match and match.group(1) in STACKS:
        return STACKS[match.group(1)]
    raise spec.SpecError(f"{name}: no device of that name in a schematic of this library")


def set_network(cell):
    if cell.m == cell.n:
        return ("series", list(range(cell.n)))
    if (cell.m, cell.n) not in SET_NETWORKS:
        raise spec.SpecError(f"{cell.name}: no set network for {cell.m} of {cell.n}")
    return SET_NETWORKS[cell.m, cell.n]


def network(prefix, model, tree, top, bottom, width, length, node, inputs):
    devices = []
    count = [0]

    def grow(branch, high, low):
        if not isinstance(branch, tuple):
            devices.append(Device(f"{prefix}{len(devices)}", high, inputs[branch], low,
                                  model, width, length))
            return
        kind, members = branch
        if kind == "parallel":
            for member in members:
                grow(member, high, low)
            return
        nets = [high]
        for _ in members[1:]:
            count[0] += 1
            nets.append(f"{node}{count[0]}")
        nets.append(low)
        for index, member in enumerate(members):
            grow(member, nets[index], nets[index + 1])

    grow(tree, top, bottom)
    return devices


def series(prefix, model, gates, top, bottom, width, length, node):
    return network(prefix, model, ("series", list(range(len(gates)))), top, bottom, width, length,
                   node, gates)


def devices(cell, sizes):
    if cell.function in ("tap", "fill"):
        return []
    length = sizes["length"]
    if cell.function == "inverter":
        a, y = cell.inputs[0], cell.outputs[0]
        return [Device("MN0", y, a, "VSS", NMOS, sizes["n"], length),
                Device("MP0", y, a, "VDD", PMOS, sizes["p"], length)]
    data, q = cell.data_inputs, cell.outputs[0]
    if cell.function == "threshold" and not cell.hold and cell.m == 1:
        # static OR: a NOR of the inputs and the output inverter
        return (series("MPN", PMOS, data, "inner", "VDD", sizes["nor_p"], length, "nor")
                + network("MNN", NMOS, ("parallel", list(range(len(data)))), "inner", "VSS",
                          sizes["nor_n"], length, "nor", data)
                + [Device("MNO", q, "inner", "VSS", NMOS, sizes["out_n"], length),
                   Device("MPO", q, "inner", "VDD", PMOS, sizes["out_p"], length)])
    if cell.function == "threshold" and cell.hold:
        foot = "VSS" if cell.reset == "none" else "foot"
        result = network("MNS", NMOS, set_network(cell), "inner", foot, sizes["set_n"], length,
                         "set", data)
        result += series("MPR", PMOS, data, "inner", "VDD", sizes["reset_p"], length, "reset")
        if cell.reset == "low":
            # R = 1 opens the set stack at its foot and pulls the inner node high beside the reset
            # stack, so that Q falls with no fight; a minimum inverter gives rn. With the opening
            # NMOS at the top of the stack instead, no order routed in 11 to 14 sites.
            result += [Device("MNSR", "foot", "rn", "VSS", NMOS, sizes["reset_n"], length),
                       Device("MPRR", "inner", "rn", "VDD", PMOS, sizes["reset_pr"], length),
                       Device("MNRN", "rn", spec.RESET_PIN, "VSS", NMOS, spec.LEAST_WIDTH, length),
                       Device("MPRN", "rn", spec.RESET_PIN, "VDD", PMOS, spec.LEAST_WIDTH, length)]
        # a gated keeper reaches VSS only through one NMOS a data input, in parallel, so that it
        # lets go of the inner node when every input is 0 and the reset stack pulls it up unopposed
        keep = "keep" if sizes["keeper"] == "gated" else "VSS"
        result += [Device("MNO", q, "inner", "VSS", NMOS, sizes["out_n"], length),
                   Device("MPO", q, "inner", "VDD", PMOS, sizes["out_p"], length),
                   Device("MNK", "inner", q, keep, NMOS, sizes["keep_n"], length),
                   Device("MPK", "inner", q, "VDD", PMOS, sizes["keep_p"], length)]
        if keep != "VSS":
            result += network("MNG", NMOS, ("parallel", list(range(len(data)))), keep, "VSS",
                              sizes["gate_n"], length, "keep", data)
        return result
    raise spec.SpecError(f"{cell.name}: no schematic for this kind of cell yet")


def ports(cell):
    return list(cell.inputs) + list(cell.outputs) + ["VDD", "VSS"]


def cdl(cell, sizes):
    lines = [f".SUBCKT {cell.name} {' '.join(ports(cell))}"]
    for device in devices(cell, sizes):
        lines.append(f"{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
                     f"{device.model} w={device.width:.3f}u l={device.length:.3f}u")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def spice(cell, sizes):
    # the kit's models are subcircuits in ngspice, so each device becomes an X instance
    lines = cdl(cell, sizes).splitlines()
    result = [f".subckt {lines[0].split(None, 1)[1]}"]
    result += [f"X{line}" for line in lines[1:-1]]
    return "\n".join(result + [".ends"]) + "\n"


def read_cdl(path):
    path = Path(path)
    try:
        text = path.read_bytes().decode("utf-8")
    except OSError as error:
        raise spec.SpecError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise spec.SpecError(f"{path}: not UTF-8 text") from None
    name, pins, found, ended = None, [], [], False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].upper()
        if ended:
            raise spec.SpecError(f"{path}:{number}: text after .ENDS")
        if head == ".SUBCKT" and len(words) >= 2 and name is None:
            name, pins = words[1], words[2:]
        elif head == ".ENDS" and name is not None:
            ended = True
        elif head.startswith("M") and len(words) == 8 and name:
            parameters = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            try:
                width = float(parameters["w"].rstrip("u"))
                length = float(parameters["l"].rstrip("u"))
            except (KeyError, ValueError):
                raise spec.SpecError(f"{path}:{number}: garbled device line") from None
            if words[5] not in (NMOS, PMOS):
                raise spec.SpecError(f"{path}:{number}: unknown device {words[5]}")
            device = Device(words[0], words[1], words[2], words[3], words[5], width, length)
            if words[4] != device.bulk:
                raise spec.SpecError(f"{path}:{number}: bulk {words[4]}, not {device.bulk}")
            found.append(device)
        else:
            raise spec.SpecError(f"{path}:{number}: unparsed line")
    if name is None:
        raise spec.SpecError(f"{path}: no .SUBCKT")
    if not ended:
        raise spec.SpecError(f"{path}: no .ENDS")
    return name, pins, found


def write(name, root=ROOT, folder=None, sizes_path=None):
    cell = spec.cell(name, path=root / "specs" / "cells.toml")
    sizes_path = sizes_path or root / "specs" / "sizes.toml"
    sizes = {} if cell.function in ("tap", "fill") else spec.sizes(name, path=sizes_path)
    path = Path(folder or root / "build" / "cells" / name) / f"{name}.cdl"
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial")
    partial.write_text(cdl(cell, sizes))
    partial.replace(path)
    return path


def main(argv):
    try:
        for name in argv[1:]:
            write(name)
    except spec.SpecError as error:
        print(f"fithel: schematic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
