# ============================================================================
# results.py  results table of the typical runs into README
# ============================================================================
"""Write the table of figures at tt into README.md between its markers.

Reads the locked rows and the spec/values.csv that each
`signoff sim signoff/tflna.toml BENCH --corner tt` leaves in build/.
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


def rows(limits):
    return tomllib.loads(Path(limits).read_text())["spec"]


def values(build):
    found = {}
    for path in sorted(Path(build).glob("tflna.sim.*/spec/values.csv")):
        with open(path, newline="") as file:
            for record in csv.DictReader(file):
                if not record["where"].startswith("tt"):
                    continue
                found.setdefault(record["row"], []).append(
                    (float(record["value"]), record["where"], record["netlist"]))
    return found


def worst(row, measured):
    pick = min if "min" in row else max
    return pick(measured, key=lambda item: item[0])


def table(limits, build, stamp):
    measured = values(build)
    lines = [f"The figures below were made by `make main` ({stamp}): one "
             "`signoff sim signoff/tflna.toml BENCH --corner tt` a bench, on the "
             "schematic with estimated wire loads. Corners and mismatch are "
             "judged by `signoff run` in CI.", "",
             "| Row | Figure at tt | Limit | Status | Bench |",
             "|---|---|---|---|---|"]
    for row in rows(limits):
        bench = row["figure"].split(".")[0]
        unit = row.get("unit", "")
        limit = (f"at least {row['min']}" if "min" in row else f"at most {row['max']}") + f" {unit}"
        kind = "stretch" if row.get("stretch") else "binding"
        if row["name"] not in measured:
            lines.append(f"| {row['name']} ({kind}) | not run | {limit} | not built yet | {bench} |")
            continue
        value, where, netlist = worst(row, measured[row["name"]])
        met = value >= row["min"] if "min" in row else value <= row["max"]
        status = "met" if met else "missed"
        lines.append(f"| {row['name']} ({kind}) | {value:.4g} {unit} ({where}, {netlist}) "
                     f"| {limit} | {status} | {bench} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--limits", default="signoff/tflna.limits.toml")
    parser.add_argument("--build", default="build/signoff")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args(argv)

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "no commit"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    stamp = f"{datetime.date.today().isoformat()}, commit {commit}{' with local changes' if dirty else ''}"

    readme = Path(args.readme)
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        print(f"{readme}: no results markers", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(f"{head}{BEGIN}\n{table(args.limits, args.build, stamp)}\n{END}{tail}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
