# ============================================================================
# coverage.py  target band covered by tuning codes
# ============================================================================

from meas.wrdata import MeasError


def coverage(bands, lo, hi):
    """Percent of [lo, hi] inside the union of (low, high) bands."""
    if not bands:
        raise MeasError("no bands to cover the target with")
    covered = 0.0
    reach = lo
    for low, high in sorted(bands):
        low, high = max(low, reach), min(high, hi)
        if high > low:
            covered += high - low
            reach = high
    return 100 * covered / (hi - lo)
