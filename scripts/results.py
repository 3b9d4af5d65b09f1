# ============================================================================
# results.py  results tables into README and the datasheet
# ============================================================================
"""Write the results tables into README.md and doc/datasheet.rst.

README gets each row's worst figure over the corners and the run's time,
the datasheet the worst figure at each corner.

Reads the rows of the locked limits and of the configuration, the
spec/values.csv and run folders that `signoff run` leaves in build/ for
signoff/tflna.toml and signoff/core.toml, and build/ci_time.txt, which
.ci/run writes.
"""

import argparse
import csv
import datetime
import subprocess
import sys
import tomllib
from pathlib import Path

BEGIN       = "<!-- results begin -->"
END         = "<!-- results end -->"
SHEET_BEGIN = ".. results begin"
SHEET_END   = ".. results end"
TIME_BEGIN  = "<!-- ci time begin -->"
TIME_END    = "<!-- ci time end -->"
CORNERS     = ["tt", "slow_cold", "fast_hot", "slow_hot"]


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


def run_where(folder):
    """'slow_hot ccode=15' from a run folder named slow_hot_ccode_15."""
    for corner in CORNERS:
        if folder == corner or folder.startswith(corner + "_"):
            rest = folder[len(corner) + 1:]
            if not rest:
                return corner
            name, _, value = rest.rpartition("_")
            return f"{corner} {name}={value}"
    return folder


def from_runs(specs, measured, spec_folder):
    """Figures of the rows that values.csv leaves out, because one of their
    runs gave no value, read from each run's post.log; and the places of
    the runs that gave none."""
    missing = {}
    for row in specs:
        if row["name"] in measured:
            continue
        bench, name = row["figure"].split(".", 1)
        folder = Path(spec_folder) / bench
        if not folder.is_dir():
            continue
        for run in sorted(path for path in folder.iterdir() if path.is_dir()):
            log = run / "post.log"
            found = [line.split("=", 1)[1] for line in
                     (log.read_text().splitlines() if log.exists() else [])
                     if line.split("=", 1)[0].strip() == name]
            if found:
                measured.setdefault(row["name"], []).append(
                    (float(found[0]), run_where(run.name), "schematic"))
            else:
                missing.setdefault(row["name"], []).append(run_where(run.name))
    return missing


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


def table(specs, locked, measured, missing, stamp):
    lines = [f"The figures below were made by `signoff run` on signoff/tflna.toml "
             f"and signoff/core.toml "
             f"({stamp}). Each is the worst over the corners, codes and "
             "mismatch samples that its row covers, with where it fell and "
             "whether it comes from the schematic, the extracted core, the model or "
             "the RTL.", "",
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
        met = margin(row, value) >= 0 and not missing.get(row["name"])
        status = "met" if met else "missed"
        netlist = source(row, netlist)
        figure = f"{value:.4g} {unit} ({where}, {netlist})"
        if missing.get(row["name"]):
            figure = f"no figure at {', '.join(missing[row['name']])}; elsewhere " + figure
        lines.append(f"| {row['name']} ({kind}) | {figure} | {limit} | {status} | {bench} |")
    return "\n".join(lines)


def source(row, netlist):
    """What a figure comes from. signoff/tflna.toml simulates the reduced
    extraction of the core in every bench that holds the core, and labels
    its figures schematic for the blocks around it."""
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model against the extracted core"
    if bench == "logic":
        return "RTL"
    if bench == "flow":
        return "routed counter"
    if netlist == "layout":
        return "Magic's extraction"
    if bench in ("lshift", "readout"):
        return "schematic"
    return "extracted core"


def sheet_table(specs, measured, missing, stamp):
    lines = [f"The figures below come from ``signoff run`` on signoff/tflna.toml and "
             f"signoff/core.toml ({stamp}). Each cell holds the worst figure at that "
             "corner over the codes and mismatch samples that its row covers. The "
             "last column says whether it comes from the schematic, the extracted "
             "core, the model or the RTL.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit"] + [f"     - {corner}" for corner in CORNERS] + \
            ["     - Source", "     - Status"]
    for row in specs:
        limit = limit_text(row)
        unit = row.get("unit", "")
        found = measured.get(row["name"], [])
        cells, netlists = [], set()
        for corner in CORNERS:
            here = [item for item in found if item[1].split()[0] == corner]
            gaps = [where for where in missing.get(row["name"], []) if where.split()[0] == corner]
            if gaps:
                cells.append("no figure at " + ", ".join(where.split(maxsplit=1)[1]
                                                         if " " in where else where for where in gaps))
                continue
            if not here:
                cells.append("not run")
                continue
            value, where, netlist = worst(row, here)
            netlists.add(source(row, netlist))
            detail = where.split(maxsplit=1)[1] if " " in where else ""
            cells.append(f"{value:.4g} {unit}" + (f" ({detail})" if detail else ""))
        if found:
            status = "met" if margin(row, worst(row, found)[0]) >= 0 and \
                not missing.get(row["name"]) else "missed"
        else:
            status = "not built yet"
        if row.get("stretch"):
            status += ", stretch"
        lines += [f"   * - {row['name']}", f"     - {limit.strip()}"] + \
                 [f"     - {cell.strip()}" for cell in cells] + \
                 [f"     - {', '.join(sorted(netlists)) or '-'}", f"     - {status}"]
    return "\n".join(lines)


# ---------------------------------------------------------------- run time
def ci_time(path):
    """Wall, user and system seconds of the whole .ci/run."""
    found = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in ("wall", "user", "system"):
            found[fields[0]] = float(fields[1])
    missing = {"wall", "user", "system"} - set(found)
    if missing:
        raise SystemExit(f"{path}: no {', '.join(sorted(missing))} time")
    return found


def span(folder):
    """Seconds from the first to the last file written in a run folder."""
    times = [entry.stat().st_mtime for entry in folder.rglob("*") if entry.is_file()]
    return max(times) - min(times) if times else 0.0


def bench_times(*spec_folders):
    """Summed run time and run count of each bench."""
    found = {}
    for folder in spec_folders:
        for bench in sorted(path for path in Path(folder).iterdir() if path.is_dir()):
            runs = [run for run in bench.iterdir() if run.is_dir()]
            total, count = found.get(bench.name, (0.0, 0))
            found[bench.name] = (total + sum(span(run) for run in runs), count + len(runs))
    return found


def time_table(times, benches, stamp):
    lines = [f"The clean-clone run of `.ci/run` ({stamp}) took {times['wall'] / 60:.1f} "
             f"minutes of wall time and {(times['user'] + times['system']) / 60:.1f} "
             "CPU-minutes (user and system time of all its processes). The table gives "
             "each bench's time summed over its runs, each run from its first to its "
             "last file. A run is one ngspice thread, so this is its CPU time where no "
             "other job shared the core.", "",
             "| Bench | Runs | Minutes |", "|---|---|---|"]
    for name, (total, count) in sorted(benches.items(), key=lambda item: -item[1][0]):
        lines.append(f"| {name} | {count} | {total / 60:.1f} |")
    return "\n".join(lines)


def replace_between(path, begin, end, body):
    text = path.read_text()
    if begin not in text or end not in text:
        raise SystemExit(f"{path}: no results markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    path.write_text(f"{head}{begin}\n\n{body}\n\n{end}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--limits", default="signoff/tflna.limits.toml")
    parser.add_argument("--config", nargs="+", default=["signoff/tflna.toml", "signoff/core.toml"])
    parser.add_argument("--values", nargs="+", default=["build/signoff/tflna/spec/values.csv",
                                                        "build/signoff/core/spec/values.csv"])
    parser.add_argument("--commit", help="commit the run was made on (default: HEAD)")
    parser.add_argument("--runs", nargs="+", default=["build/signoff/tflna/spec",
                                                      "build/signoff/core/spec"])
    parser.add_argument("--ci-time", default="build/ci_time.txt")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--datasheet", default="doc/datasheet.rst")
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
    missing = from_runs(specs, measured, args.runs[0])
    locked = {row["name"] for row in rows(args.limits)}
    readme.write_text(f"{head}{BEGIN}\n{table(specs, locked, measured, missing, stamp)}\n{END}{tail}")
    replace_between(readme, TIME_BEGIN, TIME_END,
                    time_table(ci_time(args.ci_time), bench_times(*args.runs), stamp))
    replace_between(Path(args.datasheet), SHEET_BEGIN, SHEET_END,
                    sheet_table(specs, measured, missing, stamp))
    return 0


if __name__ == "__main__":
    sys.exit(main())
