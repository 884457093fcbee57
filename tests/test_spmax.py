"""SP_max tests"""

import pytest

from spangen.sizing import spmax


def test_stage_of_4_bits():
    value = spmax.stage(4)
    print(f"spmax: 4-bit stage {value}")
    assert value == pytest.approx(1/2 + (1/2 + 1/4) + (1/2 + 1/4 + 1/8) + (1/2 + 1/4 + 1/8 + 1/16))
    assert value == pytest.approx(4 + 1/16 - 1)


def test_cascade_12_bit():
    value = spmax.cascade(12)
    print(f"spmax: 12-bit cascade {value}")
    assert value == pytest.approx((4 + 1/16 - 1) * (1 + 1/16 + 1/256) + (1 + 1/16))
    assert round(value, 2) == 4.33


def test_without_resetting_12_bit():
    value = spmax.without_resetting(12)
    print(f"spmax: 12-bit without resetting {value}")
    assert value == pytest.approx(12 + 1/4096 - 1)
    assert round(value, 2) == 11.00


def test_cascade_8_bit():
    value = spmax.cascade(8)
    print(f"spmax: 8-bit cascade {value}")
    assert value == pytest.approx((4 + 1/16 - 1) * (1 + 1/16) + 1)
    assert round(value, 3) == 4.254


def test_single_stage_has_no_resetting():
    value = spmax.cascade(4)
    print(f"spmax: 4-bit single stage cascade {value}")
    assert value == pytest.approx(4 + 1/16 - 1)


@pytest.mark.parametrize("bits, stage_bits, message", [
    (0, 4, "^bits must be a positive integer, got 0$"),
    (-4, 4, "^bits must be a positive integer, got -4$"),
    (6, 4, "^bits must be a multiple of stage_bits = 4, got 6$"),
    (8.5, 4, "^bits must be a positive integer, got 8.5$"),
    (8, 0, "^stage_bits must be a positive integer, got 0$"),
])
def test_bad_bit_count_rejected(bits, stage_bits, message):
    with pytest.raises(ValueError, match=message) as error:
        spmax.cascade(bits, stage_bits=stage_bits)
    print(f"spmax: cascade({bits!r}, stage_bits={stage_bits!r}) gives: {error.value}")


@pytest.mark.parametrize("bits", [0, -4, 8.5, True])
def test_bad_bit_count_rejected_by_stage_functions(bits):
    for function in (spmax.stage, spmax.without_resetting):
        with pytest.raises(ValueError, match="positive integer") as error:
            function(bits)
        print(f"spmax: {function.__name__}({bits!r}) gives: {error.value}")
