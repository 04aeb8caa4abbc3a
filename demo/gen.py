import argparse
import functools
import sys
from dataclasses import dataclass
from pathlib import Path

# the script runs as demo/gen.py, which puts demo/ and not the project root on the path
ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from fithel import spec  # noqa: E402

CELLS = ROOT / "specs" / "cells.toml"
ROW_CELLS = ("INVX1", "TH12X1", "TH22X1", "TH23X1", "TH33X1", "TH22RX1")
JOINS = {2: "TH22X1", 3: "TH33X1"}
MODULE = "adder_stage"
TIED = "1'b0"


@dataclass(frozen=True)
class Instance:
    cell: str
    name: str
    pins: tuple[tuple[str, str], ...]

    def text(self):
        return f"  {self.cell} {self.name} ({', '.join(f'.{pin}({net})' for pin, net in self.pins)});"


@functools.cache
def pins(cell):
    found = spec.cell(cell, CELLS)
    return found.inputs + found.outputs


def instance(cell, name, nets):
    return Instance(cell, name, tuple(zip(pins(cell), nets, strict=True)))


# leaves join in threes by TH33X1 and a pair left over by TH22X1; a single net left over goes up a
# level as it is
def tree(leaves):
    if not leaves:
        raise ValueError("a completion tree needs at least one leaf")
    instances = []
    nets = list(leaves)
    level = 0
    while len(nets) > 1:
        level += 1
        joined = []
        for start in range(0, len(nets), 3):
            group = nets[start:start + 3]
            if len(group) == 1:
                joined.append(group[0])
                continue
            output = f"tree{level}_{len(joined)}"
            instances.append(instance(JOINS[len(group)], f"join{level}_{len(joined)}", group + [output]))
            joined.append(output)
        nets = joined
    return instances, nets[0]


def carry(rail, index):
    return f"cin{rail}" if index == 0 else f"carry{rail}_{index}"


def block(bits=4, row_cells=ROW_CELLS):
    if bits < 1:
        raise ValueError(f"{bits} bits: the block needs at least one")
    instances = []

    # carry chain
    for index in range(bits):
        for rail in (1, 0):
            instances.append(instance("TH23X1", f"chain{rail}_{index + 1}", [
                f"a{rail}[{index}]", f"b{rail}[{index}]", carry(rail, index), carry(rail, index + 1)]))

    # register; the sum gates need TH13X1 and other cells not built yet, so the register
    # holds the carries c[0] to c[bits] in place of the sums. ki drives every register from its pin,
    # since there is no buffer cell yet.
    for index in range(bits + 1):
        for rail in (1, 0):
            instances.append(instance("TH22RX1", f"register{rail}_{index}", [
                carry(rail, index), "ki", "reset", f"q{rail}[{index}]"]))

    # completion
    for index in range(bits + 1):
        instances.append(instance("TH12X1", f"complete_{index}",
                                  [f"q0[{index}]", f"q1[{index}]", f"done_{index}"]))
    joins, root = tree([f"done_{index}" for index in range(bits + 1)])
    instances += joins
    instances.append(instance("INVX1", "acknowledge", [root, "ko"]))

    # spares
    used = {item.cell for item in instances}
    for cell in dict.fromkeys(row_cells):
        if cell not in used:
            inputs = len(spec.cell(cell, CELLS).inputs)
            instances.append(instance(cell, f"spare_{cell}", [TIED] * inputs + [""] * (len(pins(cell)) - inputs)))
    return instances


def verilog(bits, instances):
    ports = [("input", bits, name) for name in ("a0", "a1", "b0", "b1")]
    ports += [("input", 0, name) for name in ("cin0", "cin1", "ki", "reset")]
    ports += [("output", bits + 1, "q0"), ("output", bits + 1, "q1"), ("output", 0, "ko")]
    lines = [f"module {MODULE} ({', '.join(name for _, _, name in ports)});"]
    lines += [f"  {way} [{width - 1}:0] {name};" if width else f"  {way} {name};" for way, width, name in ports]
    names = {name for _, _, name in ports}
    wires = []
    for item in instances:
        for _, net in item.pins:
            if net and net != TIED and net.split("[")[0] not in names and net not in wires:
                wires.append(net)
    lines += [f"  wire {net};" for net in wires]
    lines.append("")
    lines += [item.text() for item in instances]
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python demo/gen.py",
                                     description="Write the structural Verilog of the adder stage.")
    parser.add_argument("--bits", type=int, default=4)
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--cells", nargs="+", default=list(ROW_CELLS),
                        help="row cells of the library; those the block does not use are placed as spares")
    args = parser.parse_args(argv)
    try:
        instances = block(args.bits, args.cells)
    except (ValueError, spec.SpecError) as error:
        print(f"gen: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    partial = args.output.with_suffix(".partial")
    partial.write_text(verilog(args.bits, instances))
    partial.replace(args.output)
    print(f"gen: {args.output}: {len(instances)} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
