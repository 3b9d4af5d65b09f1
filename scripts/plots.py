# ============================================================================
# plots.py  datasheet curves from the tune and qsweep runs
# ============================================================================
"""Draw Sdd21 and Sdd11 over the capacitor codes and the Q sweep.

Reads the AC files that `signoff sim signoff/tflna.toml tune --corner tt`
and `... qsweep --corner tt` leave in build/, and writes two PNG files.
"""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import peak, sparams  # noqa: E402
from meas.sparams import db  # noqa: E402

CODES = range(16)


def sweep(folder, stem, code):
    return sparams.load([folder / f"{stem}{code}_p{k}.dat" for k in range(1, 5)])


def codes_plot(folder, path):
    figure, (gain, match) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for code in CODES:
        mixed = sweep(folder, "ac_c", code)
        colour = plt.cm.viridis(code / 15)
        gain.plot(mixed.f / 1e9, db(mixed.sdd21), color=colour, lw=0.8)
        match.plot(mixed.f / 1e9, db(mixed.sdd11), color=colour, lw=0.8)
    gain.set_ylabel("Sdd21 (dB)")
    match.set_ylabel("Sdd11 (dB)")
    match.set_xlabel("frequency (GHz)")
    gain.set_title("ccode 0 (purple, highest f0) to 15 (yellow), Q code 8, tt")
    for axes in (gain, match):
        axes.grid(alpha=0.3)
        axes.axvspan(1.45, 1.95, color="grey", alpha=0.1)
    figure.tight_layout()
    figure.savefig(path, dpi=72)
    plt.close(figure)


def q_plot(folder, path):
    found = []
    for code in CODES:
        mixed = sweep(folder, "ac_q", code)
        found.append(peak.find(mixed.f, db(mixed.sdd21)))
    figure, quality = plt.subplots(figsize=(6, 3.2))
    quality.plot(list(CODES), [top.q for top in found], "o-", color="C0")
    quality.set_xlabel("Q code")
    quality.set_ylabel("loaded Q", color="C0")
    gain = quality.twinx()
    gain.plot(list(CODES), [top.db for top in found], "s--", color="C1")
    gain.set_ylabel("peak Sdd21 (dB)", color="C1")
    quality.set_title("Q sweep at ccode 8, tt")
    quality.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=72)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--build", type=Path, default=Path("build/signoff"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    codes_plot(args.build / "tflna.sim.tune/spec/tune/tt", args.out / "tflna_sdd21_codes.png")
    q_plot(args.build / "tflna.sim.qsweep/spec/qsweep/tt", args.out / "tflna_q_sweep.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
