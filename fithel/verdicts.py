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
    parser.add_argument("names", nargs="+", help="verdicts expected, such as check.INVX1 or sequences.INVX1.tt")
    parser.add_argument("--folder", default="build/verdicts")
    args = parser.parse_args(argv)
    problems = collect(args.folder, args.names)
    for problem in problems:
        print(f"fithel: verdicts: {problem}", file=sys.stderr)
    print(f"verdicts: {len(args.names) - len(problems)} of {len(args.names)} pass")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
