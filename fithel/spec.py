import argparse
import itertools
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

FUNCTIONS = ("threshold", "inverter", "buffer", "tie", "tap", "fill")
RESETS = ("none", "low")
FIELDS = ("function", "m", "n", "hold", "reset", "drive", "inputs", "outputs")
RESET_PIN = "R"
# a plain keeper holds the inner node low straight to VSS; a gated one through one NMOS a data input
KEEPERS = ("plain", "gated")

# least drawn width and length of sg13_lv_nmos and sg13_lv_pmos, in um
LEAST_WIDTH = 0.15
LEAST_LENGTH = 0.13

# number of data inputs of the cells that are not threshold gates
FIXED_INPUTS = {"inverter": 1, "buffer": 1, "tie": 0, "tap": 0, "fill": 0}


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    function: str
    m: int
    n: int
    hold: bool
    reset: str
    drive: int
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]

    @property
    def data_inputs(self) -> tuple[str, ...]:
        return tuple(pin for pin in self.inputs if pin != RESET_PIN)

    def next_q(self, values: dict[str, int], q: int) -> int:
        if self.function in ("tie", "tap", "fill"):
            raise SpecError(f"{self.name}: {self.function} cells have no logic function")
        for pin in self.inputs:
            if values.get(pin) not in (0, 1):
                raise ValueError(f"{self.name}: input {pin!r} needs 0 or 1, not {values.get(pin)!r}")
        if q not in (0, 1):
            raise ValueError(f"{self.name}: present output needs 0 or 1, not {q!r}")

        if self.reset == "low" and values[RESET_PIN] == 1:
            return 0
        if self.function == "inverter":
            return 1 - values[self.inputs[0]]
        if self.function == "buffer":
            return values[self.inputs[0]]
        ones = sum(values[pin] for pin in self.data_inputs)
        if ones >= self.m:
            return 1
        if ones == 0 or not self.hold:
            return 0
        return q


def load(path="specs/cells.toml") -> dict[str, Cell]:
    return {name: _cell(path, name, fields) for name, fields in read_toml(path).items()}


def cell(name, path="specs/cells.toml") -> Cell:
    cells = load(path)
    if name not in cells:
        raise SpecError(f"{path}: {name}: no such cell")
    return cells[name]


def sizes(name, path="specs/sizes.toml") -> dict[str, float | str]:
    spec = cell(name, Path(path).with_name("cells.toml"))
    table = read_toml(path).get(name)
    if table is None:
        raise SpecError(f"{path}: {name}: no size table")
    fail = _failure(path, name)
    if not isinstance(table, dict):
        fail(None, "is not a table")

    keys = _size_keys(spec, table.get("keeper"))
    if "keeper" in keys and "keeper" in table and table["keeper"] not in KEEPERS:
        fail("keeper", f"{_show(table['keeper'])} is not one of {', '.join(KEEPERS)}")
    _known(fail, table, keys)
    for key in keys:
        if key == "keeper":
            continue
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            fail(key, f"{_show(value)} is not a number")
        if value <= 0:
            fail(key, f"{value} is not positive")
        if key == "length" and value < LEAST_LENGTH:
            fail(key, f"{value} is under the least length {LEAST_LENGTH} um")
        if key != "length" and value < LEAST_WIDTH:
            fail(key, f"{value} is under the least width {LEAST_WIDTH} um")
    return {key: table[key] if key == "keeper" else float(table[key]) for key in keys}


def read_toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except OSError as error:
        raise SpecError(f"{path}: cannot read: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: garbled TOML: {error}") from None


def _failure(path, name):
    def fail(field, problem):
        where = f"{path}: {name}" if field is None else f"{path}: {name}: field {field!r}"
        raise SpecError(f"{where}: {problem}")

    return fail


def _known(fail, table, fields):
    for field in table:
        if field not in fields:
            fail(field, "unknown field")
    for field in fields:
        if field not in table:
            fail(field, "missing")


def _show(value):
    if isinstance(value, bool):
        return str(value).lower()
    if isinstance(value, str):
        return f'"{value}"'
    return repr(value)


def _cell(path, name, fields):
    fail = _failure(path, name)
    if not isinstance(fields, dict):
        fail(None, "is not a table")
    _known(fail, fields, FIELDS)
    function, m, n, hold, reset, drive, inputs, outputs = (fields[field] for field in FIELDS)

    # types and ranges
    if function not in FUNCTIONS:
        fail("function", f"{_show(function)} is not one of {', '.join(FUNCTIONS)}")
    for field in ("m", "n", "drive"):
        value = fields[field]
        if isinstance(value, bool) or not isinstance(value, int):
            fail(field, f"{_show(value)} is not an integer")
        if value < 0:
            fail(field, f"{value} is negative")
    if not isinstance(hold, bool):
        fail("hold", f"{_show(hold)} is not a boolean")
    if reset not in RESETS:
        fail("reset", f"{_show(reset)} is not one of {', '.join(RESETS)}")
    for field in ("inputs", "outputs"):
        pins = fields[field]
        if not isinstance(pins, list) or not all(isinstance(pin, str) and pin for pin in pins):
            fail(field, f"{_show(pins)} is not a list of pin names")
    if len(set(inputs + outputs)) < len(inputs + outputs):
        fail("outputs", "a pin name is used twice")

    # fields against each other
    data_inputs = [pin for pin in inputs if pin != RESET_PIN]
    if m > n:
        fail("m", f"{m} is greater than n = {n}")
    if function == "threshold" and m < 1:
        fail("m", f"{m} is less than 1")
    if function != "threshold" and m != n:
        fail("m", f"{m} is not equal to n = {n}")
    if function != "threshold" and n != FIXED_INPUTS[function]:
        fail("n", f"{n} is not {FIXED_INPUTS[function]}, the number of data inputs of {function} cells")
    if n != len(data_inputs):
        fail("n", f"{n} is not the number of data inputs, {len(data_inputs)}")
    if hold != (function == "threshold" and m > 1):
        fail("hold", f"{_show(hold)} is wrong; only threshold cells with m > 1 hold")
    if reset == "low" and not hold:
        fail("reset", '"low" needs a cell that holds')
    if reset == "low" and inputs[-1:] != [RESET_PIN]:
        fail("inputs", f"a cell with reset \"low\" needs {RESET_PIN} as its last input")
    if reset == "none" and RESET_PIN in inputs:
        fail("inputs", f"{RESET_PIN} is the reset pin, for cells with reset \"low\" only")
    if function in ("tie", "tap", "fill") and drive != 0:
        fail("drive", f"{drive} is not 0; {function} cells drive nothing")
    if function not in ("tie", "tap", "fill") and drive < 1:
        fail("drive", f"{drive} is less than 1")
    if function in ("threshold", "inverter", "buffer") and len(outputs) != 1:
        fail("outputs", f"{function} cells have one output, not {len(outputs)}")
    if function in ("tap", "fill") and outputs:
        fail("outputs", f"{function} cells have no pins")

    return Cell(name, function, m, n, hold, reset, drive, tuple(inputs), tuple(outputs))


def _size_keys(spec, keeper=None):
    if spec.function == "threshold" and spec.hold:
        keys = ("keeper", "set_n", "reset_p", "out_n", "out_p", "keep_n", "keep_p")
        if spec.reset == "low":
            keys += ("reset_n", "reset_pr")
        if keeper == "gated":
            keys += ("gate_n",)
    elif spec.function == "threshold":
        keys = ("nor_n", "nor_p", "out_n", "out_p")
    elif spec.function == "buffer":
        keys = ("first_n", "first_p", "n", "p")
    elif spec.function in ("inverter", "tie"):
        keys = ("n", "p")
    else:
        keys = ()
    return keys + ("length",)


def _truth_table(spec):
    rows = [
        bits + (spec.next_q(dict(zip(spec.inputs, bits)), bits[-1]),)
        for bits in itertools.product((0, 1), repeat=len(spec.inputs) + 1)
    ]
    columns = spec.inputs + (spec.outputs[0], spec.outputs[0] + "+")
    lines = [" ".join(columns)]
    for row in rows:
        lines.append(" ".join(str(bit).ljust(len(column)) for bit, column in zip(row, columns)).rstrip())
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m fithel.spec", description="Print the truth table of a cell."
    )
    parser.add_argument("cell", help="cell name, such as TH22X1")
    args = parser.parse_args(argv)
    try:
        lines = _truth_table(cell(args.cell))
    except SpecError as error:
        print(f"fithel: spec: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
