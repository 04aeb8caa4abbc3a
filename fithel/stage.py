import argparse
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from fithel.usage import children_minutes

ROOT = Path(__file__).resolve().parent.parent
LINES = ROOT / "specs" / "stages.toml"


class StageError(Exception):
    pass


def lines(path=LINES):
    try:
        table = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise StageError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise StageError(f"{path}: {error}") from None
    for name, value in table.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise StageError(f"{path}: {name}: no positive count of core-minutes")
    return table


def report(name, wall, used, budget):
    text = f"stage {name}: {wall:.0f} s wall, {used:.2f} core-minutes"
    if budget is None:
        return text + ", no line of its own"
    text += f" against its line of {budget:g}"
    if used > budget:
        text += f", over by {used - budget:.2f}: a listed miss"
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fithel.stage")
    parser.add_argument("name")
    parser.add_argument("--lines", default=str(LINES))
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args(argv)
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        parser.error("no command to run")
    try:
        table = lines(args.lines)
    except StageError as error:
        print(f"fithel: stage {args.name}: {error}", file=sys.stderr)
        return 2
    start, before = time.monotonic(), children_minutes()
    try:
        status = subprocess.call(command)
    except OSError as error:
        print(f"fithel: stage {args.name}: cannot run {command[0]}: {error.strerror}", file=sys.stderr)
        return 2
    print(report(args.name, time.monotonic() - start, children_minutes() - before, table.get(args.name)))
    return status


if __name__ == "__main__":
    sys.exit(main())
