# ============================================================================
# plots.py  datasheet curves from fresh runs at tt
# ============================================================================
"""Draw the datasheet curves from the runs that `make plots` leaves in build/.

Sdd21 and Sdd11 over the capacitor codes, the Q sweep, the noise figure
over frequency, a test-mode start and ringdown, and the counter's code over
the capacitor codes.
"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import peak, sparams  # noqa: E402
from meas.sparams import db  # noqa: E402
from meas.wrdata import read  # noqa: E402

CODES = range(16)


def sweep(folder, stem, code):
    return sparams.load([folder / f"{stem}{code}_d1.dat"])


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


def noise_plot(folder, path):
    f, values = read(folder / "nf_sweep.dat", "frequency", ["nf_db"])
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(f / 1e9, values[:, 0], color="C0")
    axes.axhline(7, color="grey", ls="--", lw=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("noise figure (dB)")
    axes.set_title("ccode 8, Q code 8, 100 ohm source at 290 K, tt")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=72)
    plt.close(figure)


def test_mode_plot(start_folder, ring_folder, release_ns, path):
    nodes = ["v(xdut.tp)", "v(xdut.tn)"]
    figure, (start, ring) = plt.subplots(2, 1, figsize=(6, 5))
    t, values = read(start_folder / "osc.dat", "time",
                     ["v(fdiv)"] + nodes + ["v(outp)", "v(outn)"])
    start.plot(t * 1e9, 1e3 * (values[:, 1] - values[:, 2]), color="C0", lw=0.3)
    start.set_title("test rises at 2 ns, ccode 8, RF input open, tt")
    t, values = read(ring_folder / "ring.dat", "time", nodes)
    ring.plot(t * 1e9, 1e3 * (values[:, 0] - values[:, 1]), color="C1", lw=0.3)
    ring.axvline(release_ns, color="grey", ls="--", lw=0.8)
    ring.set_title(f"test falls at {release_ns:g} ns, ccode 0, Q code 15, tt")
    for axes in (start, ring):
        axes.set_ylabel("tp - tn (mV)")
        axes.grid(alpha=0.3)
    ring.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(path, dpi=72)
    plt.close(figure)


def counter_plot(folder, path):
    with open(folder / "codes.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    ccode = [int(row["ccode"]) for row in rows]
    code = [int(row["code"]) for row in rows]
    expected = [float(row["test_hz"]) / 2.5e6 for row in rows]
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(ccode, expected, "-", color="grey", lw=0.8, label="model test frequency / 2.5 MHz")
    axes.plot(ccode, code, "o", color="C0", label="fcount code")
    axes.set_xlabel("ccode")
    axes.set_ylabel("code (2.5 MHz a step)")
    axes.set_title("counter fed from the model's test frequency, tt")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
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
    noise_plot(args.build / "tflna.sim.nfsweep/spec/nfsweep/tt", args.out / "tflna_noise.png")
    test_mode_plot(args.build / "tflna.sim.osc/spec/osc/tt_ccode_8.0",
                   args.build / "tflna.sim.ring/spec/ring/tt_ccode_0.0", 252,
                   args.out / "tflna_test_mode.png")
    counter_plot(args.build / "tflna.sim.logic/spec/logic/tt", args.out / "tflna_counter.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
