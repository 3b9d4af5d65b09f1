# ============================================================================
# test_mu.py  least mu of one written sweep
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import synth                                    # noqa: E402
from meas import post                           # noqa: E402


def run(directory):
    return post.mu(post.parser().parse_args(["mu", "--dir", str(directory)]))


def test_unilateral_mu_is_one_over_sdd22(tmp_path):
    # Sdd12 = 0, so mu = 1/|Sdd22|, least where Sdd22 is largest
    f = np.geomspace(0.1e9, 10e9, 41)
    sdd22 = np.full(f.size, 0.2)
    sdd22[17] = 0.8
    synth.write_sweep(tmp_path, f, synth.single_ended(
        synth.mixed(f, 2.0, sdd22=sdd22, sdd12=0.0)))
    values = run(tmp_path)
    assert values["mu_min"] == pytest.approx(1.25)
    assert values["mu_ghz"] == pytest.approx(f[17] / 1e9)
    assert values["sdd11_max_db"] == pytest.approx(-20.0)


def test_short_sweep_fails(tmp_path):
    f = np.geomspace(1e9, 10e9, 21)
    synth.write_sweep(tmp_path, f, synth.single_ended(synth.mixed(f, 2.0)))
    assert post.main(["mu", "--dir", str(tmp_path)]) == 1


def test_missing_file_fails(tmp_path):
    assert post.main(["mu", "--dir", str(tmp_path)]) == 1
