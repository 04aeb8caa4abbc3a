import argparse
import itertools
import math
import re
import subprocess
import sys
from pathlib import Path

from fithel import spec
from fithel.views.text import TEMPLATES, write

ROOT = Path(__file__).resolve().parents[2]
LOGIC = ("threshold", "inverter", "buffer")
# guards a hung compile or simulation; the bench itself has a fixed number of steps
TIMEOUT = 60
RESULT = re.compile(r"^result (\d+) ([01xz-]) ([01xz])$")
START = re.compile(r"^start ([01xz])$")
ERROR_LINE = re.compile(r"error|fatal|abort", re.IGNORECASE)
# a cell that holds keeps its output in a register, and the table gives the next value from the
# inputs and that register
STATE = "state"
NEXT = "next"


class VerilogError(Exception):
    pass


def _logic(cell):
    if cell.function not in LOGIC or len(cell.outputs) != 1:
        raise VerilogError(f"{cell.name}: {cell.function} cells have no Verilog model")


def _outcomes(cell, pattern):
    choices = [(0, 1) if symbol == "?" else (int(symbol),) for symbol in pattern]
    found = set()
    for bits in itertools.product(*choices):
        values = dict(zip(cell.inputs, bits))
        found.add(cell.next_q(values, bits[-1] if cell.hold else 0))
    return found


def _covers(wide, narrow):
    return all(w == "?" or w == n for w, n in zip(wide, narrow))


# each row is a largest pattern of 0, 1 and ? over the inputs and the state whose every binary
# completion gives one next output, so an x that cannot change the output still gives 0 or 1
def rows(cell):
    _logic(cell)
    width = len(cell.inputs) + cell.hold
    settled = {}
    for pattern in itertools.product("01?", repeat=width):
        found = _outcomes(cell, pattern)
        if len(found) == 1:
            settled[pattern] = found.pop()
    return [(pattern, output) for pattern, output in settled.items()
            if not any(other != pattern and _covers(other, pattern) for other in settled)]


# delays are {pin: (rise, fall)} in seconds, rise being the output's rising delay
def _specify(cell, delays):
    output = cell.outputs[0]
    missing = [pin for pin in cell.inputs if pin not in delays]
    if missing:
        raise VerilogError(f"{cell.name}: no delay for {', '.join(missing)}")
    stray = sorted(pin for pin in delays if pin not in cell.inputs)
    if stray:
        raise VerilogError(f"{cell.name}: delays for {', '.join(stray)}, which are not inputs")
    paths = []
    for pin in cell.inputs:
        pair = delays[pin]
        if not isinstance(pair, (tuple, list)) or len(pair) != 2 or not all(
                isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                and value >= 0 for value in pair):
            raise VerilogError(f"{cell.name}: delay of {pin} {pair!r} is not two finite times of at least 0")
        rise, fall = (f"{value * 1e9:.4f}" for value in pair)
        paths.append(f"({pin} => {output}) = ({rise}, {fall});")
    return paths


def render(cell, delays=None) -> str:
    _logic(cell)
    output = cell.outputs[0]
    paths = None if delays is None else _specify(cell, delays)
    state = [STATE] if cell.hold else []
    columns = list(cell.inputs) + state
    lines = []
    for pattern, value in rows(cell):
        symbols = [symbol.ljust(len(column)) for symbol, column in zip(pattern, columns)]
        lines.append(" ".join(symbols + [":", str(value)]))
    table_output = NEXT if cell.hold else output
    header = " ".join(columns) + f" : {table_output}"
    return TEMPLATES.get_template("cell.v.j2").render(
        name=cell.name, primitive=f"{cell.name}_table", instance="model", output=output,
        table_output=table_output, state=state, inputs=list(cell.inputs), sequential=cell.hold,
        header=header, rows=lines, paths=paths)


def write_cell(cell, path, delays=None):
    write(path, render(cell, delays))


def _settles(next_q, setting, bits, state):
    # the simulator takes the changed inputs one at a time in an order of its own
    changed = [index for index, (old, new) in enumerate(zip(setting, bits)) if old != new]
    for order in itertools.permutations(changed):
        q, step = state, list(setting)
        for index in order:
            step[index] = bits[index]
            q = next_q(tuple(step), q)
        if q != next_q(bits, state):
            return False
    return True


# each case is (state, set vector, vector, expected); a cell that holds is set to each state by the
# nearest vector that gives it from either state and from which every order of change ends as the model
def cases(cell):
    _logic(cell)
    vectors = list(itertools.product((0, 1), repeat=len(cell.inputs)))

    def next_q(bits, q):
        return cell.next_q(dict(zip(cell.inputs, bits)), q)

    if not cell.hold:
        return [(None, None, bits, next_q(bits, 0)) for bits in vectors]
    found = []
    for state in (0, 1):
        setters = [bits for bits in vectors if next_q(bits, 0) == next_q(bits, 1) == state]
        for bits in vectors:
            usable = [setting for setting in setters if _settles(next_q, setting, bits, state)]
            if not usable:
                raise VerilogError(f"{cell.name}: no vector sets {cell.outputs[0]} to {state} "
                                   f"and settles at {_describe(cell, bits)}")
            setting = min(usable, key=lambda setting: sum(a != b for a, b in zip(setting, bits)))
            found.append((state, setting, bits, next_q(bits, state)))
    return found


def _hold_vector(cell):
    for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
        values = dict(zip(cell.inputs, bits))
        if cell.next_q(values, 0) != cell.next_q(values, 1):
            return bits
    raise VerilogError(f"{cell.name}: no input vector holds {cell.outputs[0]}")


def bench(cell, table):
    output = cell.outputs[0]
    inputs = ", ".join(cell.inputs)

    def apply(bits):
        return f"    {{{inputs}}} = {len(bits)}'b{''.join(map(str, bits))};"

    ports = ", ".join(f".{pin}({pin})" for pin in cell.inputs + cell.outputs)
    lines = ["`timescale 1ns/1ps", "", "module bench;", f"  reg {inputs};", "  reg before;",
             f"  wire {output};", "", f"  {cell.name} device ({ports});", "", "  initial begin",
             "    before = 1'bx;"]
    # the output must stay x while the inputs are x and after a vector that holds
    if cell.hold:
        lines += [f'    #1 $display("start %b", {output});', apply(_hold_vector(cell)),
                  f'    #1 $display("start %b", {output});']
    for number, (state, setting, bits, _) in enumerate(table):
        if setting is None:
            lines += [apply(bits), f'    #1 $display("result {number} - %b", {output});']
        else:
            lines += [apply(setting), f"    #1 before = {output};",
                      apply(bits), f'    #1 $display("result {number} %b %b", before, {output});']
    lines += ["  end", "endmodule", ""]
    return "\n".join(lines)


def _run(command, folder, log):
    try:
        done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace", timeout=TIMEOUT)
    except FileNotFoundError:
        return None, [f"{command[0]} is not on PATH"]
    except subprocess.TimeoutExpired:
        return None, [f"{command[0]} ran past {TIMEOUT} s"]
    (folder / log).write_text(done.stdout)
    if done.returncode != 0:
        lines = [line.strip() for line in done.stdout.splitlines() if line.strip()]
        reason = next((line for line in lines if ERROR_LINE.search(line)), lines[-1] if lines else "no output")
        return None, [f"{command[0]} exited with {done.returncode}: {reason}"]
    return done.stdout, []


def _describe(cell, bits):
    return " ".join(f"{pin}={bit}" for pin, bit in zip(cell.inputs, bits))


def check(cell, path, folder) -> list[str]:
    try:
        table = cases(cell)
        text = bench(cell, table)
    except (VerilogError, spec.SpecError, ValueError) as error:
        return [f"cannot make the bench: {error}"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.v").write_text(text)
    output, problems = _run(["iverilog", "-Wall", "-s", "bench", "-o", "bench.vvp",
                             str(Path(path).resolve()), "bench.v"], folder, "iverilog.log")
    if output is None:
        return problems
    # iverilog is silent on a clean compile, so any message is a problem
    problems = [f"iverilog: {line.strip()}" for line in output.splitlines() if line.strip()]
    output, failures = _run(["vvp", "-n", "bench.vvp"], folder, "vvp.log")
    if output is None:
        return problems + failures

    pin = cell.outputs[0]
    results, starts = {}, []
    for line in output.splitlines():
        start, result = START.match(line), RESULT.match(line)
        if start:
            starts.append(start.group(1))
        elif result and int(result.group(1)) < len(table) and int(result.group(1)) not in results:
            results[int(result.group(1))] = result.group(2, 3)
        elif line.strip():
            problems.append(f"vvp: unexpected line: {line}")

    if cell.hold and starts != ["x", "x"]:
        problems.append(f"start: {pin} is {' '.join(starts) or 'not reported'} before a vector sets it, "
                        f"not x x")
    if len(results) < len(table):
        problems.append(f"{len(results)} result lines for {len(table)} cases")
    for number, (state, setting, bits, expected) in enumerate(table):
        if number not in results:
            problems.append(f"case {number}: {_describe(cell, bits)}: no result")
            continue
        before, after = results[number]
        if setting is not None and before != str(state):
            problems.append(f"case {number}: set vector {_describe(cell, setting)} gives {pin}={before}, "
                            f"model gives {state}")
        elif after != str(expected):
            origin = "" if state is None else f" from {pin}={state}"
            problems.append(f"case {number}: {_describe(cell, bits)}{origin}: {pin}={after}, "
                            f"model gives {expected}")
    return problems


def run(name, build, cells_path):
    build = Path(build)
    path = build / "cells" / name / f"{name}.v"
    path.unlink(missing_ok=True)
    try:
        cell = spec.cell(name, path=cells_path)
        write_cell(cell, path)
        problems = check(cell, path, build / "verilog" / name)
    except Exception as error:
        problems = [f"error: {type(error).__name__}: {error}"]
    status = "fail" if problems else "pass"
    print("".join(f"verilog: {name}: {line}\n" for line in [status] + problems), end="")
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fithel.views.verilog")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    parser.add_argument("--spec", type=Path, default=ROOT / "specs" / "cells.toml")
    args = parser.parse_args(argv)
    statuses = [run(name, args.build, args.spec) for name in args.cells]
    return 1 if "fail" in statuses else 0


if __name__ == "__main__":
    sys.exit(main())
