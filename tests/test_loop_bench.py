# ----------------------------------------------------------------------------
# test_loop_bench.py   known answers of the loop bench's DAC split and codes
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import loop
from nukmeasure import edges

VDD = 0.7


# ----------------------------------------------------------------------------
# Coarse code and fine units
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("code, coarse, expected", [(1322, None, (1318, 4)), (3, None, (0, 3)),
                                                    (1323, 1318, (1318, 5)), (1318, 1318, (1318, 0))])
def test_split_known_answer(code, coarse, expected):
    assert loop.split_code(code, coarse) == expected


@pytest.mark.parametrize("code, coarse", [(1327, 1318), (1317, 1318)])
def test_split_outside_the_segment_fails(code, coarse):
    with pytest.raises(SystemExit):
        loop.split_code(code, coarse)


def test_levels_of_the_next_code_switch_one_more_unit():
    at_code = loop.output_levels(10, 1322, 10, 1318)
    next_code = loop.output_levels(10, 1323, 10, 1318)
    assert sum(at_code[f"code{index}"] << index for index in range(11)) == 1318
    assert [at_code[f"fine{index}"] for index in range(8)] == [1, 1, 1, 1, 0, 0, 0, 0]
    assert [next_code[f"fine{index}"] for index in range(8)] == [1, 1, 1, 1, 1, 0, 0, 0]
    assert {name for name in at_code if at_code[name] != next_code[name]} == {"fine4"}
    assert set(at_code) == set(loop.LOGIC_OUTPUTS.split())


# ----------------------------------------------------------------------------
# Nominal value read from the pins
# ----------------------------------------------------------------------------

def pin_wave(coarse, counts, fine_level=None):
    """Two reference cycles a code, each pin at its rail or at fine_level for unit 2."""
    time = np.linspace(0, 2 * loop.T_REF, 801)
    names, columns = ["time"], [time]
    for bit in range(11):
        names.append(f"v(code{bit})")
        columns.append(np.full(time.size, VDD * ((coarse >> bit) & 1)))
    for unit in range(8):
        level = np.where(time < loop.T_REF, VDD * (unit < counts[0]), VDD * (unit < counts[1]))
        if fine_level is not None and unit == 2:
            level = np.full(time.size, fine_level)
        names.append(f"v(fine{unit})")
        columns.append(level)
    return edges.Waveform("test", names, np.column_stack(columns))


def test_nominal_codes_known_answer():
    wave = pin_wave(1318, (4, 7))
    codes = loop.nominal_codes(wave, [0.0, loop.T_REF], VDD)
    assert list(codes) == [1322, 1325]


def test_nominal_codes_with_an_unresolved_unit_fail():
    with pytest.raises(edges.MeasureError):
        loop.nominal_codes(pin_wave(1318, (4, 4), fine_level=0.35), [0.0, loop.T_REF], VDD)


def test_nominal_codes_without_the_fine_pins_fail():
    wave = pin_wave(1318, (4, 4))
    wave.names = [name for name in wave.names if not name.startswith("v(fine")]
    with pytest.raises(edges.MeasureError):
        loop.nominal_codes(wave, [0.0, loop.T_REF], VDD)
