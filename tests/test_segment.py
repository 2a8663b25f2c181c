# ----------------------------------------------------------------------------
# test_segment.py   coarse code and fine units of a DAC value
# ----------------------------------------------------------------------------
import pytest

from nukmeasure import segment


@pytest.mark.parametrize("code, coarse, expected", [(1024, None, (1020, 4)), (2, None, (0, 2)), (0, None, (0, 0)),
                                                    (1026, 1020, (1020, 6)), (1028, 1020, (1020, 8))])
def test_split_known_answer(code, coarse, expected):
    assert segment.split_code(code, coarse) == expected


@pytest.mark.parametrize("code, coarse", [(1029, 1020), (1019, 1020)])
def test_split_beyond_the_units_fails(code, coarse):
    with pytest.raises(ValueError):
        segment.split_code(code, coarse)


def test_thermometer_sets_the_lower_units():
    assert [segment.thermometer(count) for count in (0, 1, 4, 8)] == [0, 0b1, 0b1111, 0b11111111]
