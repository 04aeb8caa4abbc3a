import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from fithel import spec
from fithel.views.text import TEMPLATES, write as write_text

# the kit's own grid of input slews (20 % to 80 %) and output loads
SLEWS = (18.6e-12, 96.6e-12, 174e-12, 329.4e-12, 640.8e-12, 1.263e-9, 2.5074e-9)
LOADS = (1e-15, 23.4e-15, 39e-15, 64.8e-15, 108e-15, 180e-15, 300e-15)

SENSES = ("positive_unate", "negative_unate")
LOGIC = ("threshold", "inverter", "buffer")
TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
STATE_NODE = "IQ"
# the file's units: ns, pF, pW, and pJ for energy
NANOSECOND = 1e9
PICOFARAD = 1e12
PICOWATT = 1e12
PICOJOULE = 1e12
# the reader matches grid points to six significant digits, the precision the writer prints
PRECISION = 1e-6
TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+|\S')


class LibertyError(Exception):
    pass


@dataclass
class Edge:
    # tables indexed [slew][load], in seconds and joules; energy is internal, less the load's C V^2
    delay: list[list[float]]
    slew: list[list[float]]
    energy: list[list[float]]


@dataclass
class Arc:
    pin: str
    sense: str
    rise: Edge
    fall: Edge


@dataclass
class Input:
    name: str
    rise_capacitance: float
    fall_capacitance: float
    # energy drawn when the input switches and the output holds, by input slew; None where no state holds it
    rise_energy: list[float] | None = None
    fall_energy: list[float] | None = None


@dataclass
class Leakage:
    when: str
    power: float


@dataclass
class Cell:
    name: str
    area: float
    kind: str
    inputs: list[Input] = field(default_factory=list)
    output: str | None = None
    arcs: list[Arc] = field(default_factory=list)
    leakage: list[Leakage] = field(default_factory=list)


@dataclass(frozen=True)
class Corner:
    name: str
    library: str
    process: str
    voltage: float
    temperature: float


@dataclass
class Table:
    # as read back, in seconds and farads
    slews: list[float]
    loads: list[float]
    values: list[list[float]]


def number(value):
    return f"{value + 0.0:.6g}"


def _numbers(values, scale):
    return ", ".join(number(value * scale) for value in values)


def _failure(owner, where=None):
    def fail(problem):
        raise LibertyError(f"{owner}: {where}: {problem}" if where else f"{owner}: {problem}")

    return fail


def _size(values):
    return len(values) if isinstance(values, (list, tuple)) else "no"


def _finite(fail, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        fail(f"{value!r} is not a finite number")
    return value


def _positive(fail, value):
    if _finite(fail, value) <= 0:
        fail(f"{value!r} is not greater than 0")
    return value


def _line(name, where, values, positive, scale, row=None):
    width = len(SLEWS) if row is None else len(LOADS)
    if values is None:
        _failure(name, where)("missing")
    if not isinstance(values, (list, tuple)) or len(values) != width:
        place = where if row is None else f"{where} row {row}"
        _failure(name, place)(f"{_size(values)} values, not {width}")
    for column, value in enumerate(values):
        point = f"[{column}]" if row is None else f"[{row}][{column}]"
        fail = _failure(name, f"{where} {point}")
        if positive:
            _positive(fail, value)
        else:
            _finite(fail, value)
    return _numbers(values, scale)


# an edge may return charge to the supply, as the kit's passive powers show, but an arc's rise and fall
# together can't; an input's passive pair is not held to this, since it sums to about 0 and the charge
# integral resolves it only to about 0.02 fJ
def _pair(name, where, rise, fall):
    for row, (rise_row, fall_row) in enumerate(zip(rise, fall)):
        for column, (r, f) in enumerate(zip(rise_row, fall_row)):
            if r + f < 0:
                _failure(name, f"{where} [{row}][{column}]")(f"rise {r!r} and fall {f!r} sum to less than 0")


def _grid(name, where, table, positive, scale):
    fail = _failure(name, where)
    if table is None:
        fail("missing")
    if not isinstance(table, (list, tuple)) or len(table) != len(SLEWS):
        fail(f"{_size(table)} rows, not {len(SLEWS)}")
    return [_line(name, where, row, positive, scale, position) for position, row in enumerate(table)]


def _kind(spec_cell):
    if spec_cell.function in ("tap", "fill"):
        return spec_cell.function
    return "logic" if spec_cell.function in LOGIC else None


# the function is the sum of the prime implicants of the output's ones
def _function(spec_cell):
    pins = spec_cell.inputs

    def ones(pattern):
        choices = [(0, 1) if symbol == "?" else (int(symbol),) for symbol in pattern]
        return all(spec_cell.next_q(dict(zip(pins, bits)), 0) == 1 for bits in itertools.product(*choices))

    implicants = [pattern for pattern in itertools.product("01?", repeat=len(pins)) if ones(pattern)]
    primes = [pattern for pattern in implicants
              if not any(other != pattern and all(o == "?" or o == p for o, p in zip(other, pattern))
                         for other in implicants)]
    if not primes or any(set(pattern) == {"?"} for pattern in primes):
        raise LibertyError(f"{spec_cell.name}: the output is constant")
    terms = []
    for pattern in primes:
        literals = [pin if symbol == "1" else f"!{pin}"
                    for symbol, pin in zip(pattern, pins) if symbol != "?"]
        term = "&".join(literals)
        terms.append(term if len(literals) == 1 or len(primes) == 1 else f"({term})")
    if len(terms) == 1 and "&" not in terms[0]:
        return terms[0]
    return f"({'|'.join(terms)})"


def _statetable(spec_cell):
    rows = []
    for bits in itertools.product((0, 1), repeat=len(spec_cell.inputs)):
        values = dict(zip(spec_cell.inputs, bits))
        low, high = (spec_cell.next_q(values, state) for state in (0, 1))
        if low == high:
            following = "H" if low else "L"
        elif (low, high) == (0, 1):
            following = "N"
        else:
            vector = " ".join(f"{pin}={bit}" for pin, bit in values.items())
            raise LibertyError(f"{spec_cell.name}: {vector} inverts the state")
        rows.append(" ".join("LH"[bit] for bit in bits) + f" : - : {following}")
    # the continuation lines line up under the first row, as in the kit's statetables
    return {"inputs": " ".join(spec_cell.inputs), "node": STATE_NODE,
            "table": " ,\\\n               ".join(rows) + " "}


def _arc(cell, arc, inputs, seen):
    where = f"pin {cell.output}, related {arc.pin}"
    fail = _failure(cell.name, where)
    if arc.pin not in inputs:
        fail("not an input of the cell")
    if arc.pin in seen:
        fail("a second arc on this pin")
    if arc.sense not in SENSES:
        fail(f"timing_sense {arc.sense!r} is not {' or '.join(SENSES)}")
    view = {"pin": arc.pin, "sense": arc.sense}
    for direction, edge in (("rise", arc.rise), ("fall", arc.fall)):
        delay, slew, energy = (None, None, None) if edge is None else (edge.delay, edge.slew, edge.energy)
        view[f"cell_{direction}"] = _grid(cell.name, f"{where}: cell_{direction}", delay, True, NANOSECOND)
        view[f"{direction}_transition"] = _grid(cell.name, f"{where}: {direction}_transition", slew, True,
                                                NANOSECOND)
        view[f"{direction}_power"] = _grid(cell.name, f"{where}: {direction}_power", energy, False, PICOJOULE)
    _pair(cell.name, f"{where}: rise_power and fall_power", arc.rise.energy, arc.fall.energy)
    return view


def _input(cell, pin):
    where = f"pin {pin.name}"
    for attribute in ("rise_capacitance", "fall_capacitance"):
        _positive(_failure(cell.name, f"{where}: {attribute}"), getattr(pin, attribute))
    view = {"name": pin.name,
            "capacitance": number((pin.rise_capacitance + pin.fall_capacitance) / 2 * PICOFARAD),
            "rise_capacitance": number(pin.rise_capacitance * PICOFARAD),
            "fall_capacitance": number(pin.fall_capacitance * PICOFARAD)}
    for direction, energy in (("rise", pin.rise_energy), ("fall", pin.fall_energy)):
        power = None if energy is None else _line(cell.name, f"{where}: {direction}_power", energy, False,
                                                  PICOJOULE)
        view[f"{direction}_power"] = None if power is None else [power]
    if (pin.rise_energy is None) != (pin.fall_energy is None):
        _failure(cell.name, f"{where}: internal_power")("one edge's energy without the other's")
    return view


def _cell(cell, specs):
    fail = _failure(cell.name)
    spec_cell = specs.get(cell.name)
    if spec_cell is None:
        fail("not in the spec")
    kind = _kind(spec_cell)
    if kind is None:
        fail(f"{spec_cell.function} cells have no Liberty view")
    if cell.kind != kind:
        fail(f"kind {cell.kind!r}, but the spec makes it a {kind} cell")
    _positive(_failure(cell.name, "area"), cell.area)
    if kind != "logic":
        if cell.inputs or cell.output or cell.arcs or cell.leakage:
            fail(f"{kind} cells carry only an area")
        return {"name": cell.name, "kind": kind, "area": number(cell.area)}

    # pins against the spec
    if not cell.output:
        fail("a logic cell needs an output")
    if cell.output != spec_cell.outputs[0]:
        fail(f"output {cell.output}, but the spec's is {spec_cell.outputs[0]}")
    inputs = [pin.name for pin in cell.inputs]
    if inputs != list(spec_cell.inputs):
        fail(f"inputs {' '.join(inputs) or 'none'}, but the spec's are {' '.join(spec_cell.inputs)}")
    if spec_cell.hold and STATE_NODE in spec_cell.inputs + spec_cell.outputs:
        fail(f"pin {STATE_NODE} is the name of the internal state")

    # leakage
    if not cell.leakage:
        fail("no leakage states")
    states = []
    for leakage in cell.leakage:
        at = _failure(cell.name, f'leakage_power when "{leakage.when}"')
        if not isinstance(leakage.when, str) or not leakage.when or '"' in leakage.when:
            at("the condition is empty or quoted")
        states.append({"when": leakage.when, "power": number(_positive(at, leakage.power) * PICOWATT)})
    mean = sum(leakage.power for leakage in cell.leakage) / len(cell.leakage)

    seen = set()
    arcs = []
    for arc in cell.arcs:
        arcs.append(_arc(cell, arc, inputs, seen))
        seen.add(arc.pin)
    missing = [pin for pin in inputs if pin not in seen]
    if missing:
        _failure(cell.name, f"pin {cell.output}")(f"no arc from {missing[0]}")
    output = {"name": cell.output, "arcs": arcs}
    if not spec_cell.hold:
        output["function"] = _function(spec_cell)
    return {"name": cell.name, "kind": kind, "area": number(cell.area), "leakage": number(mean * PICOWATT),
            "states": states, "statetable": _statetable(spec_cell) if spec_cell.hold else None,
            "output": output, "inputs": [_input(cell, pin) for pin in cell.inputs]}


def render(corner: Corner, cells: list[Cell], specs: dict[str, spec.Cell]) -> str:
    fail = _failure(corner.library)
    _positive(_failure(corner.library, "voltage"), corner.voltage)
    _finite(_failure(corner.library, "temperature"), corner.temperature)
    names = [cell.name for cell in cells]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        fail(f"cells {', '.join(repeated)} appear more than once")
    views = [_cell(cell, specs) for cell in cells]
    voltage, temperature = number(corner.voltage), number(corner.temperature)
    comment = f"Fithel NCL cells, {corner.process} models, {voltage} V, {temperature} C"
    return TEMPLATES.get_template("library.lib.j2").render(
        library=corner.library, comment=comment,
        voltage=voltage, temperature=temperature, slews=_numbers(SLEWS, NANOSECOND),
        loads=_numbers(LOADS, PICOFARAD), max_transition=number(SLEWS[-1] * NANOSECOND),
        max_capacitance=number(LOADS[-1] * PICOFARAD), cells=views)


def write(path, corner: Corner, cells: list[Cell], specs: dict[str, spec.Cell]):
    write_text(path, render(corner, cells, specs))


@dataclass
class _Group:
    kind: str
    arguments: list[str]
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


class _Parser:
    def __init__(self, path, text):
        # keep the line count through comments and continuations, for the messages
        text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group().count("\n"), text, flags=re.DOTALL)
        text = text.replace("\\\n", "\n")
        self.path = path
        self.tokens = []
        line, last = 1, 0
        for match in TOKEN.finditer(text):
            line += text.count("\n", last, match.start())
            last = match.start()
            self.tokens.append((match.group(), line))
        self.position = 0

    def fail(self, problem):
        line = self.tokens[min(self.position, len(self.tokens) - 1)][1] if self.tokens else 1
        raise LibertyError(f"{self.path}: line {line}: {problem}")

    def peek(self):
        return self.tokens[self.position][0] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            self.fail("the file ends inside a group")
        self.position += 1
        return token

    def expect(self, token):
        found = self.take()
        if found != token:
            self.position -= 1
            self.fail(f"{found!r} where {token!r} belongs")

    def value(self):
        token = self.take()
        if token in ("{", "}", "(", ")", ";", ":", ",") or token == '"':
            self.position -= 1
            self.fail(f"{token!r} where a value belongs")
        return token[1:-1] if token.startswith('"') else token

    def arguments(self):
        found = []
        while self.peek() != ")":
            found.append(self.value())
            if self.peek() == ",":
                self.take()
        self.take()
        return found

    def body(self, group):
        while self.peek() != "}":
            self.statement(group)
        self.take()

    def statement(self, group):
        name = self.value()
        separator = self.take()
        if separator == ":":
            group.attributes[name] = self.value()
            self.expect(";")
        elif separator == "(":
            arguments = self.arguments()
            if self.peek() == "{":
                self.take()
                child = _Group(name, arguments)
                self.body(child)
                group.groups.append(child)
            else:
                self.expect(";")
                group.attributes[name] = arguments
        else:
            self.position -= 1
            self.fail(f"{separator!r} after {name!r}")

    def library(self):
        top = _Group("file", [])
        self.statement(top)
        if self.peek() is not None:
            self.fail("text after the library group")
        if [group.kind for group in top.groups] != ["library"]:
            self.fail("no library group")
        return top.groups[0]


def _index(fail, group, templates, name, grid, scale):
    values = group.attributes.get(name)
    if values is None and group.arguments:
        values = templates.get(group.arguments[0], {}).get(name)
    if not isinstance(values, list) or len(values) != 1:
        fail(f"no {name}")
    read = _parse_numbers(fail, values[0], name)
    if len(read) != len(grid) or not all(math.isclose(value, point * scale, rel_tol=PRECISION)
                                         for value, point in zip(read, grid)):
        fail(f"{name} {values[0]!r} is not the kit's grid")
    return [value / scale for value in read]


def _parse_numbers(fail, text, place):
    found = []
    for column, word in enumerate(text.split(",")):
        try:
            value = float(word)
        except ValueError:
            value = None
        if value is None or not math.isfinite(value):
            fail(f"{place} [{column}]: {word.strip()!r} is not a number")
        found.append(value)
    return found


def _read_table(fail, group, templates, scale=NANOSECOND):
    slews = _index(fail, group, templates, "index_1", SLEWS, NANOSECOND)
    loads = _index(fail, group, templates, "index_2", LOADS, PICOFARAD)
    rows = group.attributes.get("values")
    if not isinstance(rows, list) or len(rows) != len(SLEWS):
        fail(f"{_size(rows)} rows, not {len(SLEWS)}")
    values = []
    for row_number, row in enumerate(rows):
        numbers = _parse_numbers(fail, row, f"row {row_number}")
        if len(numbers) != len(LOADS):
            fail(f"row {row_number} has {len(numbers)} values, not {len(LOADS)}")
        values.append([value / scale for value in numbers])
    return Table(slews, loads, values)


def _name(path, group):
    if len(group.arguments) != 1:
        raise LibertyError(f"{path}: a {group.kind} group with {len(group.arguments)} names, not one")
    return group.arguments[0]


def read(path) -> dict:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"{path}: cannot read: {error.strerror}") from None
    except UnicodeDecodeError as error:
        raise LibertyError(f"{path}: garbled text: {error}") from None
    library = _Parser(path, text).library()
    units = {"time_unit": "1ns", "capacitive_load_unit": ["1", "pf"]}
    for name, unit in units.items():
        if library.attributes.get(name) != unit:
            raise LibertyError(f"{path}: {name} is {library.attributes.get(name)!r}, not {unit!r}")
    templates = {_name(path, group): group.attributes for group in library.children("lu_table_template")}
    cells = {}
    for cell in library.children("cell"):
        name = _name(path, cell)
        pins = {}
        for pin in cell.children("pin"):
            if pin.attributes.get("direction") != "output":
                continue
            output = _name(path, pin)
            related = {}
            for timing in pin.children("timing"):
                source = timing.attributes.get("related_pin")
                if not isinstance(source, str):
                    _failure(f"{path}: {name}", f"pin {output}")("a timing group without related_pin")
                where = f"pin {output}, related {source}"
                if source in related:
                    _failure(f"{path}: {name}", where)("a second timing group")
                tables = {}
                for kind in TIMING_TABLES:
                    fail = _failure(f"{path}: {name}", f"{where}: {kind}")
                    found = timing.children(kind)
                    if len(found) != 1:
                        fail("missing" if not found else f"{len(found)} tables, not one")
                    tables[kind] = _read_table(fail, found[0], templates)
                related[source] = tables
            for power in pin.children("internal_power"):
                source = power.attributes.get("related_pin")
                where = f"pin {output}, internal_power of {source}"
                if source not in related:
                    _failure(f"{path}: {name}", where)("no timing group of the same pin")
                for kind in POWER_TABLES:
                    fail = _failure(f"{path}: {name}", f"{where}: {kind}")
                    if kind in related[source]:
                        fail("a second table")
                    found = power.children(kind)
                    if len(found) != 1:
                        fail("missing" if not found else f"{len(found)} tables, not one")
                    related[source][kind] = _read_table(fail, found[0], templates, PICOJOULE)
            pins[output] = related
        cells[name] = pins
    return cells


def _point(fail, grid, value, what):
    for position, point in enumerate(grid):
        if math.isclose(point, value, rel_tol=PRECISION):
            return position
    fail(f"{what} {value!r} is not a point of the grid")


def delays_at(path, cell_name, slew=SLEWS[1], load=LOADS[1]) -> dict:
    cells = read(path)
    fail = _failure(f"{path}: {cell_name}")
    if cell_name not in cells:
        fail("no such cell")
    pins = {pin: related for pin, related in cells[cell_name].items() if related}
    if len(pins) != 1:
        fail(f"{len(pins)} output pins with timing, not one")
    delays = {}
    for source, tables in next(iter(pins.values())).items():
        found = []
        for kind in ("cell_rise", "cell_fall"):
            table = tables[kind]
            row = _point(fail, table.slews, slew, "slew")
            column = _point(fail, table.loads, load, "load")
            found.append(table.values[row][column])
        delays[source] = tuple(found)
    return delays
