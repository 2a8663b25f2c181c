# ----------------------------------------------------------------------------
# segment.py   coarse code and fine units of a DAC value
# ----------------------------------------------------------------------------
"""The split of a nominal DAC value into the coarse code and the fine units' count.

Outside lock the logic holds the count at FINE_CENTRE, and below that code the count takes
the whole value. In lock the coarse code is held and the count carries the rest.
"""

FINE_UNITS = 8
FINE_CENTRE = 4


def split_code(code, coarse=None):
    """(coarse code, count of fine units) of a nominal value; coarse given is the one held in lock."""
    if coarse is None:
        coarse = max(code - FINE_CENTRE, 0)
    count = code - coarse
    if not 0 <= count <= FINE_UNITS:
        raise ValueError(f"code {code} needs {count} fine units over coarse code {coarse}")
    return coarse, count


def thermometer(count):
    """The fine pins as bits, unit k on for k < count."""
    return (1 << count) - 1
