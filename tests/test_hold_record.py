import pytest

from beakion import measure
from model import hold_record


def test_runs_of_equal_codes():
    assert hold_record.runs_of([5, 5, 6, 6, 6, 4]) == [(0, 1, 5), (2, 4, 6), (5, 5, 4)]
    assert hold_record.runs_of([7]) == [(0, 0, 7)]


def test_runs_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        hold_record.runs_of([])


def test_first_move_either_sign():
    assert hold_record.first_move([10, 10, 10, 11, 12], 0) == 3
    assert hold_record.first_move([10, 10, 9, 8], 1) == 2
    assert hold_record.first_move([10, 10, 12], 0, by=2) == 2
    assert hold_record.first_move([10, 10, 10], 0) is None


def test_first_move_outside_fails():
    with pytest.raises(measure.MeasureError):
        hold_record.first_move([1, 2], 2)


def test_step_reaches_its_conversion():
    up = hold_record.ph_list(0.25)
    assert len(up) == hold_record.CONVERSIONS
    assert up[hold_record.STEP_AT - 1] == 7.0 and up[hold_record.STEP_AT] == 7.25
    assert hold_record.ph_list(-0.25)[-1] == 6.75
