#!/usr/bin/env python3
# ============================================================================
# readout_factors.py  host correction factors from test-mode records
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

import numpy as np

# run as a file, so the root is put on the path for meas
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import readout, timing                  # noqa: E402
from meas.post import COLLECTORS, DIVIDE         # noqa: E402
from meas.wrdata import MeasError, read           # noqa: E402

EDGE   = 2e-9                                     # test pin edge of the osc benches
CASE   = re.compile(r"^(?P<corner>[a-z0-9_]+?)_ccode_(?P<code>\d+)(\.0)?"
                    r"(_rsource_(?P<rsource>[0-9.e-]+))?$")
BENCHES = {"osc": "open", "osc50": "50 ohm"}


# ---------------------------------------------------------------- inputs
def normal_f0(folder):
    """f0 of every ccode by corner, from tune runs at Q code 0."""
    found = {}
    for log in sorted(Path(folder).glob("spec/tune/*/post.log")):
        corner = log.parent.name.split("_qcode_")[0]
        figures = dict(line.split(" = ") for line in log.read_text().splitlines()
                       if " = " in line)
        try:
            found[corner] = {code: 1e9 * float(figures[f"f0_c{code}_ghz"])
                             for code in range(16)}
        except (KeyError, ValueError) as error:
            raise MeasError(f"{log}: no f0 for every ccode ({error})") from None
    if not found:
        raise MeasError(f"{folder}: no tune runs")
    return found


def test_frequency(path):
    """Test frequency of one record, as the osc bench's post finds it."""
    t, values = read(path, "time", ["v(fdiv)"] + COLLECTORS)
    fdiv = values[:, 0]
    edges = timing.rising_edges(t, fdiv, (fdiv.max() + fdiv.min()) / 2)
    _, period = timing.settling(edges, EDGE)
    last = edges[-(timing.TAIL + 1):]
    return timing.trapezoidal_frequency(DIVIDE / period, t, last[0], last[-1])


def records(folders):
    for folder in folders:
        for path in sorted(Path(folder).glob("spec/osc*/*/osc.dat")):
            case = CASE.match(path.parent.name)
            if case is None:
                raise MeasError(f"{path.parent}: not a corner and ccode")
            termination = BENCHES[path.parent.parent.name]
            if case["rsource"] is not None:
                termination = "shorted" if float(case["rsource"]) < 1 else "rsource"
            yield case["corner"], int(case["code"]), termination, path


# ---------------------------------------------------------------- factors
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--f0", required=True,
                        help="signoff sim folder of tune runs at Q code 0")
    parser.add_argument("folders", nargs="+",
                        help="signoff folders holding osc and osc50 records")
    args = parser.parse_args(argv)

    f0 = normal_f0(args.f0)
    rows = []
    for corner, code, termination, path in records(args.folders):
        if corner not in f0:
            continue
        test = test_frequency(path)
        rows.append((code, corner, termination, test / f0[corner][code]))

    print("| ccode | corner | RF input | test / f0 - 1 (%) |")
    print("|---|---|---|---|")
    for code, corner, termination, ratio in sorted(rows):
        print(f"| {code} | {corner} | {termination} | {100 * (ratio - 1):+.3f} |")

    # The factor centres the worst errors of its range.
    print()
    print("| ccode | records | factor | now | worst error with factor (%) | now (%) |")
    print("|---|---|---|---|---|---|")
    for first, last, now in readout.FACTORS:
        ratios = np.array([ratio for code, _, _, ratio in rows if first <= code <= last])
        if ratios.size == 0:
            raise MeasError(f"no records for ccode {first} to {last}")
        factor = 2 / (ratios.max() + ratios.min())
        rounded = round(factor, 3)
        worst = 100 * np.abs(rounded * ratios - 1).max()
        worst_now = 100 * np.abs(now * ratios - 1).max()
        print(f"| {first} to {last} | {ratios.size} | {rounded:.3f} | {now:.3f} "
              f"| {worst:.3f} | {worst_now:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
