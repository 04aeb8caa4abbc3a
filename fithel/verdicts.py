import argparse
import sys
from pathlib import Path


def collect(folder, expected):
    problems = []
    for name in expected:
        path = Path(folder) / f"{name}.txt"
        try:
            lines = path.read_text().splitlines()
        except OSError:
            problems.append(f"{name}: no verdict")
            continue
        first = lines[0].strip() if lines else ""
        if first == "fail":
            problems.append(f"{name}: fail")
        elif first != "pass":
            problems.append(f"{name}: unreadable verdict {first[:40]!r}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fithel.verdicts")
    parser.add_argument("--folder", default="build/verdicts")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    args = parser.parse_args(argv)
    expected = [f"sequences.{cell}.{corner}" for cell in args.cells for corner in args.corners]
    problems = collect(args.folder, expected)
    for problem in problems:
        print(f"fithel: verdicts: {problem}", file=sys.stderr)
    print(f"verdicts: {len(expected) - len(problems)} of {len(expected)} pass")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
