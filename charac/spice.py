# ============================================================================
# spice.py  ngspice decks, runs and result files
# ============================================================================

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT      = Path(__file__).resolve().parents[1]
TOP       = ROOT / "cells" / "tflna.spice"
WORKERS   = 3
TIMEOUT_S = 1200

# Lines that void a run, as signoff reads them, plus a measure that failed.
ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
    r"interrupted due to error|Timestep too small|no such command|"
    r"is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|^Too (few|many) parameters for subcircuit|"
    r"measure .* failed|doAnalyses: .*", re.I | re.M)

# A singular matrix voids the run too, unless a gmin or source stepping of
# the same operating point completes after it. ngspice meets such matrices
# on its way to the extracted core's operating points and recovers.
SINGULAR  = re.compile(r"singular matrix", re.I)
COMPLETED = re.compile(r"stepping completed", re.I)


class SimError(Exception):
    """A simulation that failed or left a result that cannot be read."""


@dataclass(frozen=True)
class Corner:
    name: str
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_DIR",
                                   "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
                   if not os.environ.get(key)]
        if missing:
            raise SimError(f"environment lacks {', '.join(missing)}")
        corner = cls(os.environ["SIGNOFF_CORNER"],
                     Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                     Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                     Path(os.environ["SIGNOFF_DIR"]).resolve())
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise SimError(f"{path}: no such file")
        return corner

    def preamble(self, title):
        return (f"{title}\n.include {self.header}\n.include {self.netlist}\n")


# ---------------------------------------------------------------- runs
def run(folder, name, text):
    """Run one deck in its own folder and return the log's text."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text if text.endswith("\n") else text + "\n")
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name],
                              cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SimError(f"{deck}: no result after {TIMEOUT_S} s") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    found = [line.strip() for line in output.splitlines() if ERROR.search(line)]
    found += unrecovered(done.stdout) + unrecovered(done.stderr)
    if done.returncode != 0 or found:
        reason = found[0] if found else f"exit code {done.returncode}"
        raise SimError(f"{deck}: {reason[:200]}")
    return folder, output


def unrecovered(text):
    """Singular-matrix lines of one output stream that no completed
    stepping follows."""
    pending = []
    for line in text.splitlines():
        if SINGULAR.search(line):
            pending.append(line.strip())
        elif COMPLETED.search(line):
            pending = []
    return pending


def run_all(folder, decks, pool=None):
    """Run (name, text) decks, two at a time unless a shared pool is given,
    and return their folders."""
    if pool is None:
        with ThreadPoolExecutor(max_workers=WORKERS) as own:
            return run_all(folder, decks, own)
    jobs = [pool.submit(run, folder, name, text) for name, text in decks]
    return {name: job.result()[0] for (name, _), job in zip(decks, jobs)}


# ---------------------------------------------------------------- results
def read_table(path, columns, complex_values=False):
    """Scale and named columns of a wrdata file with wr_vecnames set; a
    complex vector takes two columns."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SimError(f"{path}: cannot read ({error.strerror})") from None
    if len(lines) < 4:
        raise SimError(f"{path}: {len(lines)} lines, too few")
    header = lines[0].split()
    try:
        data = np.array([[float(field) for field in line.split()]
                         for line in lines[1:] if line.strip()])
    except ValueError:
        raise SimError(f"{path}: not a number") from None
    if data.ndim != 2 or not np.isfinite(data).all():
        raise SimError(f"{path}: ragged, NaN or infinite values")
    width = 2 if complex_values else 1
    if header[1::width] != list(columns) or data.shape[1] != 1 + width * len(columns):
        raise SimError(f"{path}: columns '{' '.join(header)}', expected "
                       f"{' '.join(columns)}")
    result = {}
    for k, name in enumerate(columns):
        if complex_values:
            result[name] = data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k]
        else:
            result[name] = data[:, 1 + k]
    return data[:, 0], result


def echoed(text, tag):
    """Numbers echoed as 'tag key value ...' lines, in order."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == [tag]:
            try:
                rows.append([float(field) for field in fields[1:]])
            except ValueError:
                raise SimError(f"'{line.strip()}': not a number") from None
    if not rows:
        raise SimError(f"no '{tag}' lines in the log")
    return np.array(rows)
