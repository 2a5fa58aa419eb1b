import numpy
import pytest

from beakion import codes
from beakion.measure import MeasureError

VDD = 1.2


def waveform(pulses, step=1e-9, length=200):
    """Rows of time, VALID and eight code bits; each pulse is (start, stop, code)."""
    rows = []
    for index in range(length):
        time = index * step
        valid, code = 0.0, 0
        for start, stop, value in pulses:
            if start <= index < stop:
                valid, code = VDD, value
        rows.append([time, valid] + [VDD if code >> bit & 1 else 0.0 for bit in range(8)])
    return numpy.array(rows)


def test_codes_are_read_at_each_valid_pulse():
    table = waveform([(10, 20, 214), (60, 70, 190), (110, 120, 166)])
    assert codes.valid_codes(table, VDD) == [214, 190, 166]


def test_bit_order_is_lsb_first():
    assert codes.valid_codes(waveform([(10, 20, 1), (30, 40, 128)]), VDD) == [1, 128]


def test_a_pulse_still_high_at_the_end_is_not_counted():
    assert codes.valid_codes(waveform([(10, 20, 5), (190, 200, 9)]), VDD) == [5]


def test_figures_of_falling_codes():
    figures = codes.column_figures([214, 190, 170])
    assert figures["step_min_codes"] == 20
    assert figures["code_low"] == 170
    assert figures["code_high"] == 214


def test_smaller_step_is_found_in_either_place():
    assert codes.column_figures([214, 200, 170])["step_min_codes"] == 14
    assert codes.column_figures([214, 184, 170])["step_min_codes"] == 14


def test_rising_codes_give_a_negative_step():
    assert codes.column_figures([170, 190, 214])["step_min_codes"] == -24


@pytest.mark.parametrize("found", [[], [190, 170], [214, 190, 170, 150]])
def test_wrong_number_of_conversions_fails(found):
    with pytest.raises(MeasureError):
        codes.column_figures(found)


def test_wrong_column_count_fails():
    with pytest.raises(MeasureError):
        codes.valid_codes(numpy.zeros((5, 9)), VDD)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("0 0 0 0 0 0 0 0 0 0\n1e-9 1.2 x 0 0 0 0 0 0 0\n")
    with pytest.raises(MeasureError):
        codes.read_codes(path, VDD)
