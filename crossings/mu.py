# ============================================================================
# mu.py  least mu of one capacitor code's sweep
# ============================================================================

import argparse
import sys
from pathlib import Path

from meas import sparams, stability
from meas.sparams import db
from meas.wrdata import MeasError

RANGE = (0.1e9, 10e9)


def figures(directory):
    mixed = sparams.load([Path(directory) / f"ac_p{k}.dat" for k in range(1, 5)])
    mu, frequency = stability.mu_min(mixed.f, mixed.sdd, *RANGE)
    return {"mu_min":       mu,
            "mu_ghz":       frequency / 1e9,
            "sdd11_max_db": float(db(mixed.sdd11).max())}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m crossings.mu")
    parser.add_argument("--dir", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        values = figures(args.dir)
    except MeasError as error:
        print(f"mu: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
