# ============================================================================
# readout.py  host correction from test frequency to f0
# ============================================================================

from meas.wrdata import MeasError

# ---------------------------------------------------------------- factor by ccode
# First ccode, last ccode, factor. The host multiplies the code's frequency
# (code x 2.5 MHz) by the factor of the ccode it set. scripts/readout_factors.py
# sets each factor to centre the worst errors of its range over the osc
# records at the three corners.
FACTORS = (
    (0,  4,  0.999),
    (5,  10, 0.997),
    (11, 15, 0.995),
)


def factor(ccode):
    """Correction factor for a capacitor code."""
    for first, last, value in FACTORS:
        if first <= ccode <= last:
            return value
    raise MeasError(f"ccode {ccode} is outside 0 to 15")
