#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# modelparams.py   parameter file of the real-number model
# ----------------------------------------------------------------------------
"""Write and read the model's parameter file: one `key value` a line, SI units.

`python -m nukmeasure.modelparams FILE` reads a file and exits non-zero on any
unknown, missing, repeated or garbled key.
"""

import argparse
import math
import re
import sys
from pathlib import Path

BANDS = 16
CODES = (0, 1024, 2047)
DAC_BITS = 11
DAC_UNITS = 8


class ParamsError(Exception):
    pass


def ring_key(band, code):
    return f"ring_hz_b{band:02d}_c{code:04d}"


# ----------------------------------------------------------------------------
# Keys with their meaning and the range that a sane value falls in
# ----------------------------------------------------------------------------

SCALAR_KEYS = {
    "vdd_v":              ("corner supply",                                   0.5,     1.0),
    "temp_c":             ("corner temperature",                              -60.0,   160.0),
    "kp_hz_per_v":        ("gain from vprop to ring frequency at lock",       1e7,     1e11),
    "kp_pole_hz":         ("pole from vprop through the ring to frequency",   1e6,     1e12),
    "vbp_v":              ("voltage that the pump resistor returns to",       0.1,     0.6),
    "r_prop_ohm":         ("pump resistor to vbp",                            100.0,   1e6),
    "c_ripple_f":         ("ripple capacitor to vss",                         1e-15,   1e-10),
    "icp_unit_up_a":      ("up current a pump code step",                     1e-7,    1e-4),
    "icp_unit_dn_a":      ("down current a pump code step",                   1e-7,    1e-4),
    "cp_charge_c":        ("net charge into vprop a cycle at zero error",     -1e-12,  1e-12),
    "cp_leak_a":          ("mean current into vprop with cp_en low",          -1e-5,   1e-5),
    "pfd_reset_s":        ("PFD reset pulse",                                 1e-12,   1e-9),
    "pfd_delay_s":        ("ref or fb edge to up or dn",                      1e-12,   1e-9),
    "bbpd_offset_s":      ("fb-minus-ref skew at which early flips",          -1e-10,  1e-10),
    "bbpd_window_s":      ("metastability window of early",                   0.0,     1e-10),
    "pfd_early_offset_s": ("fb-minus-ref skew at which pfd_early flips",      -1e-9,   1e-9),
    "div_delay_s":        ("ring edge to fb edge",                            1e-12,   2e-9),
    "bias_start_s":       ("power-down release to settled ring current",      1e-9,    1e-6),
    "drift_temp_per_k":   ("relative ring frequency change a kelvin",         -0.05,   0.05),
    "drift_vdd_per_v":    ("relative ring frequency change a volt",           -20.0,   20.0),
    "ring_jitter_s":      ("rms period jitter of one ring cycle",             0.0,     1e-11),
}

RING_RANGE = (1e8, 2e10)

# DAC weights in LSB of the nominal DAC, the offset against its zero code. The
# group is optional, and a file without it describes an ideal DAC.
DAC_OFFSET_KEY = "dac_offset_lsb"
DAC_OFFSET_RANGE = (-2048.0, 2048.0)
DAC_WEIGHT_RANGE = (1 / 16, 16.0)   # of the ideal weight, wide enough for 20 mV in weak inversion


def bit_key(bit):
    return f"dac_bit_lsb_{bit:02d}"


def unit_key(unit):
    return f"dac_unit_lsb_{unit}"


def dac_keys():
    return [DAC_OFFSET_KEY] + [bit_key(bit) for bit in range(DAC_BITS)] + [unit_key(unit) for unit in range(DAC_UNITS)]


def ideal_dac():
    """The weights that a file without the DAC keys stands for."""
    return {DAC_OFFSET_KEY: 0.0} | {bit_key(bit): float(2 ** bit) for bit in range(DAC_BITS)} \
        | {unit_key(unit): 1.0 for unit in range(DAC_UNITS)}


def keys():
    """Every required key in file order."""
    order = ["vdd_v", "temp_c"]
    order += [ring_key(band, code) for band in range(BANDS) for code in CODES]
    order += [key for key in SCALAR_KEYS if key not in order]
    return order


def limits(key):
    if key in SCALAR_KEYS:
        return SCALAR_KEYS[key][1:]
    if key == DAC_OFFSET_KEY:
        return DAC_OFFSET_RANGE
    if key in ideal_dac():
        ideal = ideal_dac()[key]
        return DAC_WEIGHT_RANGE[0] * ideal, DAC_WEIGHT_RANGE[1] * ideal
    return RING_RANGE


def dac_level(values, coarse, count):
    """DAC current in LSB of the nominal DAC at a coarse code and a count of fine units."""
    weights = ideal_dac() | {key: values[key] for key in dac_keys() if key in values}
    level = weights[DAC_OFFSET_KEY]
    level += sum(weights[bit_key(bit)] for bit in range(DAC_BITS) if (coarse >> bit) & 1)
    level += sum(weights[unit_key(unit)] for unit in range(count))
    return level


# ----------------------------------------------------------------------------
# Check, write and read
# ----------------------------------------------------------------------------

def check(values):
    """Raise on a missing, unknown, non-finite or implausible value, and on a ring table
    that does not rise with the code."""
    known = set(keys()) | set(dac_keys())
    unknown = sorted(set(values) - known)
    if unknown:
        raise ParamsError(f"unknown keys: {', '.join(unknown)}")
    wanted = keys() + (dac_keys() if any(key in values for key in dac_keys()) else [])
    missing = [key for key in wanted if key not in values]
    if missing:
        raise ParamsError(f"missing {len(missing)} keys, first {missing[0]}")
    for key in wanted:
        value = values[key]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParamsError(f"{key} = {value!r} is not a finite number")
        low, high = limits(key)
        if not low <= value <= high:
            raise ParamsError(f"{key} = {value:g} is outside {low:g} to {high:g}")
    for band in range(BANDS):
        row = [values[ring_key(band, code)] for code in CODES]
        if not row[0] < row[1] < row[2]:
            raise ParamsError(f"band {band} does not rise with the code: {row}")


def format_text(values, generator, comments=()):
    """File text: the generator line, comments, then every key in order."""
    check(values)
    lines = [f"# generated by {generator}; do not edit"]
    lines += [f"# {comment}" for comment in comments]
    order = keys() + [key for key in dac_keys() if key in values]
    width = max(len(key) for key in order)
    lines += [f"{key:<{width}}  {values[key]:.9g}" for key in order]
    return "\n".join(lines) + "\n"


def write(path, values, generator, comments=()):
    Path(path).write_text(format_text(values, generator, comments))


LINE = re.compile(r"^(\S+)\s+(\S+)$")


def parse(text, source="parameter file"):
    values = {}
    for number, line in enumerate(text.split("\n"), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        match = LINE.match(stripped)
        if not match:
            raise ParamsError(f"{source}:{number}: expected 'key value', found {stripped!r}")
        key, field = match.groups()
        if key in values:
            raise ParamsError(f"{source}:{number}: {key} given twice")
        try:
            values[key] = float(field)
        except ValueError:
            raise ParamsError(f"{source}:{number}: {key} = {field!r} is not a number") from None
    if not values:
        raise ParamsError(f"{source}: no parameters")
    check(values)
    return values


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ParamsError(f"{path}: cannot read ({error})") from None
    return parse(text, str(path))


def converged_code(values, band, target_hz, reference_hz):
    """DAC code with its fraction at which the model's loop rests on target_hz in band.

    The ring is linear in code between the three measured codes, as the model takes it,
    and the pump's net charge a cycle holds vprop off vbp by charge * R * reference_hz,
    which the integral path cancels. Returns (code, fraction in 1/1024 LSB).
    """
    codes = sorted(CODES)
    points = [values[ring_key(band, code)] for code in codes]
    held_hz = values["kp_hz_per_v"] * values["cp_charge_c"] * values["r_prop_ohm"] * reference_hz
    wanted = target_hz - held_hz
    for low, high, f_low, f_high in zip(codes, codes[1:], points, points[1:]):
        if f_high != f_low and min(f_low, f_high) <= wanted <= max(f_low, f_high):
            level = low + (wanted - f_low) * (high - low) / (f_high - f_low)
            whole = int(level)
            return whole, min(1023, int(round((level - whole) * 1024)))
    raise ParamsError(f"band {band} does not reach {wanted / 1e9:.4f} GHz in the parameter file")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    args = parser.parse_args(argv)
    try:
        values = read(args.file)
    except ParamsError as error:
        print(f"modelparams: {error}", file=sys.stderr)
        return 1
    print(f"modelparams: {args.file} holds {len(values)} keys")
    return 0


if __name__ == "__main__":
    sys.exit(main())
