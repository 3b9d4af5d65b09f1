# ============================================================================
# collect.py  gather the crossing and mismatch records
# ============================================================================

import argparse
import csv
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def figures(run):
    """Every 'name = number' that a run's post or deck printed."""
    found = {}
    for log in ("post.log", "run.log"):
        path = run / log
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    found.setdefault(match.group(1), match.group(2))
    return found


def records(folder):
    spec = folder / "spec"
    table = spec / "table.md"
    values = spec / "values.csv"
    if not table.exists() or not values.exists():
        raise FileNotFoundError(f"{folder}: no spec/table.md or spec/values.csv")
    with values.open() as handle:
        rows = list(csv.DictReader(handle))
    runs = sorted(path.parent for path in spec.glob("*/*/run.sp"))
    return table.read_text(), rows, runs


def report(folder):
    table, rows, runs = records(folder)
    lines = [f"## {folder}", "", table.rstrip(), "", "| Row | Where | Value | Unit |",
             "|---|---|---|---|"]
    lines += [f"| {row['row']} | {row['where']} | {row['value']} | {row['unit']} |"
              for row in rows]
    lines += ["", "| Run | Figures |", "|---|---|"]
    for run in runs:
        printed = figures(run)
        text = ", ".join(f"{name} {value}" for name, value in printed.items())
        lines.append(f"| {run.parent.name}/{run.name} | {text or 'none printed'} |")
    return "\n".join(lines) + "\n"


def folders(paths):
    """Run folders named, or those one level below a named parent."""
    for path in paths:
        if (path / "spec").is_dir():
            yield path
        elif path.is_dir() and any(path.glob("*/spec")):
            yield from sorted(child for child in path.iterdir()
                              if (child / "spec").is_dir())
        else:
            raise FileNotFoundError(f"{path}: no signoff sim records")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m crossings.collect")
    parser.add_argument("paths", type=Path, nargs="+")
    args = parser.parse_args(argv)
    try:
        for folder in folders(args.paths):
            print(report(folder))
    except (OSError, csv.Error) as error:
        print(f"collect: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
