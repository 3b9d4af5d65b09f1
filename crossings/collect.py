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


def limits(config_paths):
    """Each row's min and max, from the configurations and their includes."""
    import tomllib
    found, queue = {}, list(config_paths)
    while queue:
        data = tomllib.loads(Path(queue.pop()).read_text())
        queue += [data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])
        for row in data.get("spec", []):
            found[row["name"]] = (row.get("min"), row.get("max"))
    return found


def natural(text):
    """Sort key that puts ccode=2 before ccode=10, keeping corners apart."""
    return [(0, int(part), "") if part.isdigit() else (1, 0, part)
            for part in re.split(r"(\d+)", text)]


def case_name(where):
    corner, *rest = where.split()
    return " ".join([corner] + [re.sub(r"=(-?\d+)\.0$", r"=\1", item) for item in rest])


def rst_table(folder, bounds, extra=()):
    """One list-table a stage: a line a case, a column a row, and the
    printed figures named in extra. A value outside its row's limits is
    marked missed."""
    _, rows, runs = records(folder)
    names = list(dict.fromkeys(row["row"] for row in rows))
    units = {row["row"]: row["unit"] for row in rows}
    cases = {}
    for row in rows:
        value = float(row["value"])
        low, high = bounds.get(row["row"], (None, None))
        missed = (low is not None and value < low) or (high is not None and value > high)
        cases.setdefault(case_name(row["where"]), {})[row["row"]] = \
            f"{value:.4g}" + (" (missed)" if missed else "")
    for run in runs:
        printed = figures(run)
        case = case_name(run.name.replace("_ccode_", " ccode=").replace("_rsource_", " rsource="))
        for name in extra:
            if name in printed and case in cases:
                cases[case][name] = f"{float(printed[name]):.3g}"
    columns = names + list(extra)
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Case"]
    lines += [f"     - {name}" + (f" ({units[name]})" if units.get(name) else "") for name in columns]
    for case, values in sorted(cases.items(), key=lambda item: natural(item[0])):
        lines.append(f"   * - {case}")
        lines += [f"     - {values.get(name, 'not run')}" for name in columns]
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
    parser.add_argument("--rst", action="store_true",
                        help="print one reStructuredText table a folder")
    parser.add_argument("--config", nargs="+", default=["signoff/tflna.toml"],
                        help="configurations whose rows give the limits")
    parser.add_argument("--extra", nargs="*", default=[],
                        help="printed figures to add as columns")
    args = parser.parse_args(argv)
    try:
        bounds = limits(args.config) if args.rst else {}
        for folder in folders(args.paths):
            print(rst_table(folder, bounds, args.extra) if args.rst else report(folder))
    except (OSError, csv.Error, KeyError, ValueError) as error:
        print(f"collect: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
