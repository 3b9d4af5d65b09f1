# ============================================================================
# testfreq.py  model f0 and test-mode frequency by ccode
# ============================================================================

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from charac import behav, model, spice, tones
from charac.spice import SimError

SINE_CODES   = (0, 8, 15)     # test-mode sine runs that fit the limiter
RECORD_S     = 300e-9
MEASURE_S    = 100e-9         # crossings are counted over the record's end
STEPS_PER_CYCLE = 50
MIN_SWING    = 0.02           # V a side that counts as oscillating
SETTLED      = 0.05           # swing change between the last two halves


@dataclass(frozen=True)
class Frequencies:
    f0_hz: float       # normal mode, peak Sdd21
    test_hz: float     # test mode, oscillation
    swing_v: float     # test mode, settled tank swing a side (model's view)

    @property
    def offset_pct(self):
        return 100 * (self.test_hz / self.f0_hz - 1)


def frequencies(corner=None, folder=None, codes=range(16), qcode=model.QCODE):
    """Model f0 and test-mode frequency at each ccode, characterising the
    blocks at the corner itself. corner defaults to the signoff command
    environment and folder to a 'testfreq' folder in its work folder."""
    corner = corner or spice.Corner.from_environment()
    folder = Path(folder or corner.folder / "testfreq")
    codes = list(codes)
    if not codes or any(code not in range(16) for code in codes):
        raise SimError(f"ccodes {codes} are not all in 0..15")

    with ThreadPoolExecutor(max_workers=spice.WORKERS) as pool:
        osdi = behav.compile_model(folder / "osdi")
        temp, make_card = model.characterise(corner, folder, pool, large=True,
                                             test_codes=SINE_CODES)
    tops, cards = model.settle(folder, osdi, temp, make_card, codes, qcode)

    # test mode, every code in one transient
    fastest = max(top.f0 for top in tops.values())
    step = 1 / (fastest * STEPS_PER_CYCLE)
    cases = [(f"c{code}", cards[code], {"ccode": code, "qcode": qcode, "test": 1})
             for code in codes]
    run_folder, _ = spice.run(folder, "model_osc", behav.oscillation_deck(
        osdi, temp, cases, RECORD_S, step))
    columns = [probe for code in codes for probe in behav.tank_probes(f"c{code}").split()]
    t, data = spice.read_table(run_folder / "model_osc.dat", columns)

    found = {}
    for code in codes:
        plus, minus = behav.tank_probes(f"c{code}").split()
        tank = data[plus] - data[minus]
        early = (t >= RECORD_S - MEASURE_S) & (t < RECORD_S - MEASURE_S / 2)
        late = t >= RECORD_S - MEASURE_S / 2
        swing = float(np.ptp(tank[late])) / 4
        if swing < MIN_SWING:
            raise SimError(f"ccode {code}: the model does not oscillate in test mode")
        if abs(np.ptp(tank[early]) / 4 / swing - 1) > SETTLED:
            raise SimError(f"ccode {code}: the test-mode swing has not settled")
        found[code] = Frequencies(tops[code].f0,
                                  tones.frequency(t, tank, RECORD_S - MEASURE_S),
                                  swing)
    return found


if __name__ == "__main__":
    for code, value in sorted(frequencies().items()):
        print(f"ccode {code:2d}: f0 {value.f0_hz / 1e9:.4f} GHz, test "
              f"{value.test_hz / 1e9:.4f} GHz ({value.offset_pct:+.2f} %), "
              f"swing {1e3 * value.swing_v:.0f} mV")
