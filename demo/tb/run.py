import argparse
import re
import subprocess
import sys
from pathlib import Path

# the script runs as demo/tb/run.py, which puts demo/tb/ and not the project root on the path
ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from fithel import spec  # noqa: E402
from fithel.views import verilog  # noqa: E402

CELLS = ROOT / "specs" / "cells.toml"
BENCH = Path(__file__).with_name("adder_tb.v")
INSTANCE = re.compile(r"^\s*(\w+)\s+\w+\s*\(", re.MULTILINE)
RESULT = re.compile(r"^result: (pass|fail) cycles (\d+) of (\d+)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


def models(netlist_text):
    cells = sorted(set(INSTANCE.findall(netlist_text)) - {"module"})
    texts, problems = [], []
    for name in cells:
        try:
            texts.append(verilog.render(spec.cell(name, CELLS)))
        except Exception as error:
            problems.append(f"no model for {name}: {error}")
    if not cells:
        problems.append("the netlist instantiates no cell")
    return "".join(texts), problems


def run(netlist, folder):
    netlist, folder = Path(netlist), Path(folder)
    try:
        text = netlist.read_text()
    except OSError as error:
        return 0, [f"{netlist}: cannot read: {error.strerror}"]
    cells, problems = models(text)
    if problems:
        return 0, problems
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.v").write_text(cells)
    program = folder / "adder_tb.vvp"
    program.unlink(missing_ok=True)

    # the netlist has no timescale of its own and no delays, so the warning that it inherits one is left out
    commands = [["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(program), str(BENCH), str(netlist),
                 str(folder / "cells.v")], ["vvp", "-n", str(program)]]
    outputs = []
    for command in commands:
        try:
            done = subprocess.run(command, capture_output=True, text=True)
        except OSError as error:
            return 0, [f"{command[0]}: cannot run: {error}"]
        (folder / f"{command[0]}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or done.stderr.strip():
            lines = (done.stdout + done.stderr).strip().splitlines()
            return 0, [f"{command[0]}: exit {done.returncode}"] + lines[-20:]
        outputs.append(done.stdout)

    cycles, results = 0, []
    for line in outputs[-1].splitlines():
        match = RESULT.match(line)
        if match:
            results.append(match)
        elif line.startswith("fail: "):
            problems.append(line[len("fail: "):])
        elif not FINISH.match(line):
            problems.append(f"unparsed line: {line!r}")
    if len(results) != 1:
        return 0, problems + [f"{len(results)} result lines, not one"]
    verdict, cycles, total = results[0].group(1), int(results[0].group(2)), int(results[0].group(3))
    if verdict != "pass" and not problems:
        problems.append("the testbench fails with no reason given")
    if verdict == "pass" and problems:
        problems.append("the testbench passes with failures in its output")
    if cycles != total:
        problems.append(f"{cycles} cycles checked of {total}")
    return cycles, problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python demo/tb/run.py",
                                     description="Run the adder stage's testbench in Icarus Verilog.")
    parser.add_argument("--netlist", type=Path, default=Path("build/block/adder.v"))
    parser.add_argument("--folder", type=Path, default=Path("build/tb"))
    args = parser.parse_args(argv)
    cycles, problems = run(args.netlist, args.folder)
    for problem in problems:
        print(f"  {problem}")
    print(f"adder_tb: cycles {cycles}: {'fail' if problems else 'pass'}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
