import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INIT = ROOT / "bench" / "spiceinit"
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
TIMEOUT = 300

# ngspice reports most failures on its output and still exits 0
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\baborted\b|timestep too small", re.IGNORECASE)
# a measure's value, then the times it names: from and to, targ and trig, or at
MEASURE = re.compile(r"^(\w+)\s*=\s*(\S+)((?:\s+\w+=\s*\S+)*)$")
MARK = re.compile(r"(\w+)=\s*(\S+)")
# a printed vector, with the index that print gives a transient's last point
PRINTED = re.compile(r"^(\S+?)(?:\[last\])?\s*=\s*(\S+)$")


class SpiceError(Exception):

    def __init__(self, folder, reason):
        super().__init__(f"{folder}: {reason}")
        self.folder = Path(folder)
        self.reason = reason


class OutputError(Exception):
    pass


@dataclass(frozen=True)
class Measure:
    value: float
    start: float | None = None
    end: float | None = None

    @property
    def window(self):
        return None if self.start is None or self.end is None else self.end - self.start


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temperature: float

    @property
    def models(self) -> str:
        return f".lib {MODELS} {self.section}"

    def describe(self) -> str:
        return f"{self.section}, {self.vdd:.2f} V, {self.temperature:g} C"

    def head(self, title, netlist) -> list[str]:
        # the opening lines of a deck on one netlist at this corner, with its rails
        return [f"* {title}, corner {self.name}", self.models, f".include {Path(netlist).resolve()}",
                f".temp {self.temperature:g}", f"vdd vdd 0 {self.vdd:.3f}", "vss vss 0 0"]


CORNERS = {
    "tt": Corner("tt", "mos_tt", 1.20, 25.0),
    "ss": Corner("ss", "mos_ss", 1.08, 125.0),
    # where the provisional TH22X1 lost its reset (design review, finding M1)
    "fs": Corner("fs", "mos_fs", 1.08, -40.0),
}


def run(deck: str, folder: Path) -> str:
    folder = Path(folder)
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise SpiceError(folder, "PDK_ROOT is not set")
    try:
        init = INIT.read_text()
    except OSError as error:
        raise SpiceError(folder, f"cannot read {INIT}: {error.strerror}") from None
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck.replace("$PDK_ROOT", kit))
    (folder / ".spiceinit").write_text(init.replace("$PDK_ROOT", kit))

    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              errors="replace", timeout=TIMEOUT)
    except FileNotFoundError:
        raise SpiceError(folder, "ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(folder, f"ngspice ran past {TIMEOUT} s") from None
    output = done.stdout
    (folder / "ngspice.log").write_text(output)

    errors = [line.strip() for line in output.splitlines() if ERROR_LINE.search(line)]
    if done.returncode != 0:
        reason = errors[0] if errors else "no error line"
        raise SpiceError(folder, f"ngspice exited with {done.returncode}: {reason}")
    if errors:
        raise SpiceError(folder, f"ngspice: {errors[0]}")
    return output


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise OutputError(f"{what}: unparsed value {text!r}") from None
    if not math.isfinite(value):
        raise OutputError(f"{what}: not finite")
    return value


def sections(text, heading):
    # the lines after each echoed heading, by the heading's groups; ngspice's own lines come first
    found, current = {}, None
    for line in text.splitlines():
        match = heading.match(line.strip())
        if match:
            current = match.groups()
            if current in found:
                raise OutputError(f"{line.strip()!r} printed twice")
            found[current] = []
        elif current is not None:
            found[current].append(line)
    return {key: "\n".join(lines) for key, lines in found.items()}


def _wanted(text, names, pattern, kind):
    for line in text.splitlines():
        line = line.strip()
        if "=" not in line:
            continue
        name = line.split("=", 1)[0].strip()
        if name.endswith("[last]"):
            name = name[:-6]
        if name not in names:
            continue
        match = pattern.match(line)
        if not match:
            raise OutputError(f"unparsed {kind} line: {line!r}")
        yield name, match


def _complete(found, names, kind):
    missing = [name for name in names if name not in found]
    if missing:
        raise OutputError(f"{len(missing)} of {len(names)} {kind}s missing, the first {missing[0]}")
    return found


def measures(text, names):
    # every named measure once, with the window of an integral or a search
    found = {}
    for name, match in _wanted(text, names, MEASURE, "measure"):
        marks = {key: number(value, f"measure {name}: {key}") for key, value in MARK.findall(match.group(3))}
        if name in found:
            raise OutputError(f"measure {name} printed twice")
        found[name] = Measure(number(match.group(2), f"measure {name}"), marks.get("from"), marks.get("to"))
    return _complete(found, names, "measure")


def printed(text, names):
    # every named vector's value once, as print gives an operating point or a transient's last point
    found = {}
    for name, match in _wanted(text, names, PRINTED, "printed"):
        if name in found:
            raise OutputError(f"{name} printed twice")
        found[name] = number(match.group(2), name)
    return _complete(found, names, "value")


def columns(path, names, stop, gap):
    # the time and the named columns, as wrdata writes them, with no step longer than gap
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise OutputError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise OutputError(f"{path}: cannot read: {error}") from None
    lines = text.splitlines()
    header = ["time", *names]
    if not lines or lines[0].split() != header:
        raise OutputError(f"{path}: line 1: header is not {' '.join(header)[:80]}")
    times, values = [], [[] for _ in names]
    for count, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            if len(words) != len(header):
                raise ValueError
            row = [float(word) for word in words]
        except ValueError:
            raise OutputError(f"{path}: line {count}: unparsed: {line.strip()[:80]!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise OutputError(f"{path}: line {count}: not finite: {line.strip()[:80]!r}")
        if times and row[0] <= times[-1]:
            raise OutputError(f"{path}: line {count}: time {row[0]:g} s does not advance")
        if times and row[0] - times[-1] > gap:
            raise OutputError(f"{path}: line {count}: gap of {(row[0] - times[-1]) * 1e12:.0f} ps")
        times.append(row[0])
        for column, value in zip(values, row[1:]):
            column.append(value)
    if not times or times[0] != 0:
        raise OutputError(f"{path}: does not start at 0 s")
    if times[-1] < stop * (1 - 1e-9):
        raise OutputError(f"{path}: ends at {times[-1] * 1e9:.3f} ns, short of {stop * 1e9:.3f} ns")
    return times, values
