import argparse
import json
import os
import re
import shutil
import signal
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from cocotb_tools.check_results import get_results
from cocotb_tools.runner import get_runner

from fithel import spec, walks

ROOT = Path(__file__).resolve().parent.parent
BENCH = "fithel.logic_bench"
PLAN = "FITHEL_LOGIC_PLAN"
# each step waits this long, in ns, before Q is read; the specify delays of the library are under 1 ns
SETTLE = 2
LEVELS = ("0", "1", "x", "z")
TIMEOUT = 120
ERROR_LINE = re.compile(r"error|fatal|abort", re.IGNORECASE)


class LogicError(Exception):
    pass


@dataclass(frozen=True)
class Step:
    path: list[walks.Node]
    # the node's place in its path; one past the end is the reset after the walk
    position: int
    values: tuple[int, ...]
    expected: int

    @property
    def reset(self) -> bool:
        return self.position == len(self.path)

    @property
    def key(self) -> tuple[int, int]:
        return (self.path[-1].index, 1) if self.reset else (self.path[self.position].index, 0)

    @property
    def name(self) -> str:
        if self.reset:
            return f"{describe(self.path)}, reset"
        return describe(self.path[:self.position + 1])


@dataclass
class Verdict:
    walks: int = 0
    planned: int = 0
    judged: int = 0
    mismatches: list[str] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return not self.problems and not self.mismatches and 0 < self.judged == self.planned

    def text(self) -> str:
        summary = (f"{self.walks} walks each with its reset, {self.judged} of {self.planned} steps judged, "
                   f"{len(self.mismatches)} mismatches")
        return "\n".join(["pass" if self.passed else "fail", summary, *self.problems, *self.mismatches]) + "\n"


def describe(nodes) -> str:
    return ", ".join("settle" if node.move.kind == "settle" else node.move.event for node in nodes)


# every leaf's path from a fresh start, each followed by all inputs back to 0
def plan(cell: spec.Cell, tree: walks.Tree) -> list[Step]:
    zeros = (0,) * len(cell.inputs)
    settle = tree.nodes[0]
    if settle.move.kind != "settle" or settle.values != zeros:
        raise LogicError(f"{cell.name}: the walk tree does not start with all inputs at 0")
    parents = {node.parent for node in tree.nodes}
    steps, reached = [], set()
    for leaf in tree.nodes:
        if leaf.index in parents:
            continue
        path = tree.path(leaf.index)
        steps += [Step(path, position, node.values, node.move.after) for position, node in enumerate(path)]
        reached.update(node.index for node in path)
        reset = cell.next_q(dict(zip(cell.inputs, zeros)), leaf.move.after)
        if reset != settle.move.after:
            raise LogicError(f"{cell.name}: all inputs at 0 after {describe(path)} give "
                             f"{reset}, not the NULL value {settle.move.after}, so the walks cannot share a run")
        steps.append(Step(path, len(path), zeros, reset))
    if len(reached) < len(tree.nodes):
        raise LogicError(f"{cell.name}: the leaves' paths reach {len(reached)} of {len(tree.nodes)} nodes")
    return steps


# iverilog names the first error first, and python names the exception last
def _reason(log, fallback, last=False):
    try:
        lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
    except OSError:
        lines = []
    errors = [line for line in lines if ERROR_LINE.search(line)]
    if errors:
        return errors[-1] if last else errors[0]
    return lines[-1] if lines else fallback


def simulate(cell: spec.Cell, model: Path, folder: Path, steps: list[Step]) -> list[str]:
    model, folder = model.resolve(), folder.resolve()
    if not model.is_file():
        raise LogicError(f"{model}: no Verilog model")
    for program in ("iverilog", "vvp"):
        if shutil.which(program) is None:
            raise LogicError(f"{program} is not on PATH")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    seen = folder / "seen.txt"
    plan_file = folder / "plan.json"
    plan_file.write_text(json.dumps({
        "inputs": list(cell.inputs), "output": cell.outputs[0], "settle": SETTLE, "seen": str(seen),
        "steps": ["".join(map(str, step.values)) for step in steps]}))

    runner = get_runner("icarus")
    build_log = folder / "build.log"
    # icarus ignores specify blocks unless told, and the walks are to wait out the model's delays
    try:
        runner.build(sources=[model], hdl_toplevel=cell.name, build_dir=folder, build_args=["-gspecify", "-Wall"],
                     always=True, log_file=build_log)
    except RuntimeError:
        raise LogicError(f"iverilog: {_reason(build_log, 'failed with no message')}") from None
    # iverilog is silent on a clean compile, so any message is a problem
    messages = [line.strip() for line in build_log.read_text(errors="replace").splitlines() if line.strip()]
    if messages:
        raise LogicError(f"iverilog: {messages[0]}")

    test_log = folder / "test.log"
    results = folder / "results.xml"
    # the run goes in a session of its own, so that a table that never settles within a time step,
    # which hangs vvp, is stopped with its simulator after TIMEOUT
    runner_log = (folder / "runner.log").open("w")
    child = subprocess.Popen([sys.executable, "-c", f"from fithel.logic import test; test({cell.name!r}, {str(folder)!r})"],
                             cwd=ROOT, start_new_session=True, stdin=subprocess.DEVNULL,
                             stdout=runner_log, stderr=subprocess.STDOUT)
    try:
        code = child.wait(timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        os.killpg(child.pid, signal.SIGKILL)
        child.wait()
        raise LogicError(f"vvp ran past {TIMEOUT} s") from None
    finally:
        runner_log.close()
    reason = _reason(test_log, "no output", last=True)
    try:
        tests, failed = get_results(results)
    except RuntimeError:
        raise LogicError(f"vvp: no cocotb results: {reason}") from None
    if tests != 1 or failed:
        raise LogicError(f"cocotb: {failed} of {tests} tests failed: {reason}")
    if code:
        raise LogicError(f"vvp exited with {code}: {reason}")
    try:
        return seen.read_text().splitlines()
    except OSError as error:
        raise LogicError(f"{seen}: cannot read: {error.strerror}") from None


def test(name, folder):
    folder = Path(folder)
    # the runner hands the simulator this process's sys.path, where the project is a relative ''
    sys.path.append(str(ROOT))
    try:
        get_runner("icarus").test(test_module=BENCH, hdl_toplevel=name, hdl_toplevel_lang="verilog",
                                  build_dir=folder, test_dir=folder,
                                  results_xml=str(folder / "results.xml"),
                                  extra_env={PLAN: str(folder / "plan.json")}, log_file=folder / "test.log")
    except SystemExit as error:
        # the runner exits on a failed simulation
        sys.exit(error.code)


def judge(steps: list[Step], seen: list[str], verdict: Verdict):
    mismatches = {}
    for number, (step, value) in enumerate(zip(steps, seen)):
        if value not in LEVELS:
            verdict.problems.append(f"step {number}: unparsed result {value[:40]!r}")
            break
        verdict.judged += 1
        if value != str(step.expected):
            mismatches.setdefault((step.key, value), f"{step.name}: expected {step.expected}, seen {value}")
    if len(seen) != len(steps):
        verdict.problems.append(f"{len(seen)} results for {len(steps)} steps")
    verdict.mismatches = [mismatches[key] for key in sorted(mismatches)]


def logic(name: str, models: Path, build: Path, cells: Path = ROOT / "specs" / "cells.toml") -> Verdict:
    verdict = Verdict()
    try:
        cell = spec.cell(name, path=cells)
        tree = walks.tree(cell)
        steps = plan(cell, tree)
        verdict.walks = sum(step.reset for step in steps)
        verdict.planned = len(steps)
        seen = simulate(cell, models / name / f"{name}.v", build / "logic" / name, steps)
    except (LogicError, spec.SpecError, walks.WalkError, OSError) as error:
        verdict.problems.append(f"cannot run: {error}")
        return verdict
    except Exception as error:
        verdict.problems.append(f"cannot run: {type(error).__name__}: {error}")
        return verdict
    judge(steps, seen, verdict)
    return verdict


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fithel.logic",
                                     description="Run every walk of each cell on its Verilog model.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    parser.add_argument("--models", type=Path, default=ROOT / "cells", help="folder of the models, at CELL/CELL.v")
    parser.add_argument("--spec", type=Path, default=ROOT / "specs" / "cells.toml")
    args = parser.parse_args(argv)
    verdicts = args.build / "verdicts"
    verdicts.mkdir(parents=True, exist_ok=True)
    status = 0
    for name in args.cells:
        path = verdicts / f"logic.{name}.txt"
        path.unlink(missing_ok=True)
        verdict = logic(name, args.models, args.build, args.spec)
        path.write_text(verdict.text())
        for problem in verdict.problems:
            print(f"fithel: logic {name}: {problem}", file=sys.stderr)
        print(f"{name}: {'pass' if verdict.passed else 'fail'}")
        status = status or (0 if verdict.passed else 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
