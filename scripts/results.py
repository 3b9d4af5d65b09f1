# ============================================================================
# results.py  results table of the typical runs into README
# ============================================================================
"""Write the table of worst figures over the corners into README.md.

Reads the rows of the locked limits and of the configuration, and the
spec/values.csv that `signoff run` leaves in build/ for signoff/tflna.toml
and signoff/core.toml.
"""

import argparse
import csv
import datetime
import subprocess
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- results begin -->"
END   = "<!-- results end -->"


def rows(*paths):
    found = []
    for path in paths:
        found.extend(tomllib.loads(Path(path).read_text()).get("spec", []))
    return found


def values(*paths):
    found = {}
    for path in paths:
        with open(path, newline="") as file:
            for record in csv.DictReader(file):
                found.setdefault(record["row"], []).append(
                    (float(record["value"]), record["where"], record["netlist"]))
    return found


def margin(row, value):
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


def worst(row, measured):
    return min(measured, key=lambda item: margin(row, item[0]))


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']} {unit}"
    if "min" in row:
        return f"at least {row['min']} {unit}"
    return f"at most {row['max']} {unit}"


def table(specs, locked, measured, stamp):
    lines = [f"The figures below were made by `signoff run` on signoff/tflna.toml "
             f"and signoff/core.toml "
             f"({stamp}). Each is the worst over the corners, codes and "
             "mismatch samples that its row covers, with where it fell and "
             "whether it comes from the schematic or the extracted core.", "",
             "| Row | Worst figure | Limit | Status | Bench |",
             "|---|---|---|---|---|"]
    for row in specs:
        bench = row["figure"].split(".")[0]
        unit = row.get("unit", "")
        limit = limit_text(row)
        kind = "stretch" if row.get("stretch") else "binding" if row["name"] in locked else "own"
        if row["name"] not in measured:
            lines.append(f"| {row['name']} ({kind}) | not run | {limit} | not built yet | {bench} |")
            continue
        value, where, netlist = worst(row, measured[row["name"]])
        met = margin(row, value) >= 0
        status = "met" if met else "missed"
        netlist = "extracted" if netlist == "layout" else netlist
        lines.append(f"| {row['name']} ({kind}) | {value:.4g} {unit} ({where}, {netlist}) "
                     f"| {limit} | {status} | {bench} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--limits", default="signoff/tflna.limits.toml")
    parser.add_argument("--config", nargs="+", default=["signoff/tflna.toml", "signoff/core.toml"])
    parser.add_argument("--values", nargs="+", default=["build/signoff/tflna/spec/values.csv",
                                                        "build/signoff/core/spec/values.csv"])
    parser.add_argument("--commit", help="commit the run was made on (default: HEAD)")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args(argv)

    commit = args.commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"],
                                           capture_output=True, text=True).stdout.strip()
    if not commit:
        print("no commit to name the run by", file=sys.stderr)
        return 1
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    if args.commit:
        dirty = ""
    stamp = f"{datetime.date.today().isoformat()}, commit {commit}{' with local changes' if dirty else ''}"

    readme = Path(args.readme)
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        print(f"{readme}: no results markers", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    specs = rows(args.limits, *args.config)
    measured = values(*args.values)
    locked = {row["name"] for row in rows(args.limits)}
    readme.write_text(f"{head}{BEGIN}\n{table(specs, locked, measured, stamp)}\n{END}{tail}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
