import math

import pytest

from beakion.measure import MeasureError
from model import budget

NOISE = {"ktc_mv": 0.3, "shot_mv": 0.4, "flicker_mv": 0.0, "follower_mv": 0.0, "comparator_mv": 0.0,
         "ramp_mv": 0.0, "quantization_mv": 0.0}
SENSE = {"sens_mv_per_ph": 100.0, "cfg_ff": 60e-15, "coupling": 0.25, "fg_release_mv": -2.0}


def test_fg_shift_per_ph_scales_with_kelvin():
    assert budget.fg_mv_per_ph(0.5, 300.15) == pytest.approx(23.0)
    assert budget.fg_mv_per_ph(0.5, 600.3) == pytest.approx(46.0)


def test_fg_capacitance_from_coupling():
    assert budget.fg_capacitance(60e-15, 0.25) == pytest.approx(80e-15)
    with pytest.raises(MeasureError):
        budget.fg_capacitance(0.0, 0.25)


def test_valid_time_from_drift_alone_ignores_its_sign():
    # 0.1 mV is reached in 1 ms at 100 mV/s; the baseline's middle is 9 conversions after the release
    expected = 1e-3 + 1.6e-6 * 9
    assert budget.valid_time(100.0, math.inf, 0.1, 3.5) == pytest.approx(expected, rel=1e-6)
    assert budget.valid_time(-100.0, math.inf, 0.1, 3.5) == pytest.approx(expected, rel=1e-6)
    assert budget.valid_time(200.0, math.inf, 0.1, 3.5) == pytest.approx(0.5e-3 + 1.6e-6 * 9, rel=1e-6)
    assert budget.valid_time(0.0, math.inf, 0.1, 3.5) == math.inf


def test_valid_time_from_decay_alone():
    # a 3.5 mV step loses 0.1 mV after -tau ln(1 - 0.1 / 3.5)
    tau = 20e-3
    expected = -tau * math.log(1 - 0.1 / 3.5) + 1.6e-6 * 9
    assert budget.valid_time(0.0, tau, 0.1, 3.5) == pytest.approx(expected, rel=1e-6)
    assert budget.valid_time(0.0, tau / 2, 0.1, 3.5) == pytest.approx((expected - 1.6e-6 * 9) / 2 + 1.6e-6 * 9, rel=1e-6)
    # a step that grows with the same time constant gets there a little sooner
    assert budget.valid_time(0.0, -tau, 0.1, 3.5) < expected


def test_valid_time_adds_drift_and_decay():
    alone = min(budget.valid_time(100.0, math.inf, 0.1, 3.5), budget.valid_time(0.0, 20e-3, 0.1, 3.5))
    both = budget.valid_time(100.0, 20e-3, 0.1, 3.5)
    assert both < alone
    elapsed = both - 1.6e-6 * 9
    assert budget.hold_error(elapsed, 100.0, 20e-3, 3.5) == pytest.approx(0.1, rel=1e-5)


def test_valid_time_rejects_bad_inputs():
    for arguments in [(100.0, 20e-3, 0.0, 3.5), (100.0, 20e-3, 0.1, -3.5), (100.0, 0.0, 0.1, 3.5),
                      (math.nan, 20e-3, 0.1, 3.5)]:
        with pytest.raises(MeasureError):
            budget.valid_time(*arguments)


def test_decay_time_from_the_share_kept():
    assert budget.decay_time(math.exp(-0.5), 1e-3) == pytest.approx(2e-3)
    assert budget.decay_time(math.exp(0.5), 1e-3) == pytest.approx(-2e-3)
    assert budget.decay_time(1.0, 1e-3) == math.inf
    for kept, span in [(0.0, 1e-3), (-0.5, 1e-3), (0.9, 0.0), (math.nan, 1e-3)]:
        with pytest.raises(MeasureError):
            budget.decay_time(kept, span)


def test_drift_sign_is_kept():
    assert budget.drift_ph(100.0, 1e-3, 10.0) == pytest.approx(0.01)
    assert budget.drift_ph(-100.0, 1e-3, 10.0) == pytest.approx(-0.01)


def test_corner_budget_known_terms():
    hold = {"drift_mv_per_ms": 1.0, "signal_kept": 1.0, "span_ms": 0.995}
    row = budget.corner_budget("tt_1p20V_27C", NOISE, SENSE, hold, 0.05)
    assert row["reading_ph_rms"] == pytest.approx(0.005)
    assert row["ktc_ph"] == pytest.approx(0.003)
    assert row["fg_mv_per_ph"] == pytest.approx(11.5)
    assert row["drift_mv_per_ms"] == pytest.approx(1.0)
    assert row["fg_reset_step"] == pytest.approx(2.0 / 11.5)
    assert row["c_fg_ff"] == pytest.approx(80.0)
    # kT/C on 80 fF at 300.15 K is 0.2276 mV, and one pH is 11.5 mV on the FG, 0.92 fC on 80 fF
    assert row["fg_reset_ktc"] == pytest.approx(0.2276 / 11.5, rel=1e-3)
    assert row["charge_per_ph_fc"] == pytest.approx(0.92)
    assert row["gain_spread_per_ph"] == 0.05
    # 0.005 pH is 0.0575 mV on the FG, 57.5 us at 1 mV/ms
    assert row["valid_reading_us"] == pytest.approx(57.5 + 14.4, rel=1e-5)


def test_corner_budget_rejects_bad_inputs():
    hold = {"drift_mv_per_ms": 0.5, "signal_kept": 0.95, "span_ms": 0.995}
    with pytest.raises(MeasureError):
        budget.corner_budget("tt_1p20V_27C", NOISE, {**SENSE, "sens_mv_per_ph": -100.0}, hold, 0.05)
    with pytest.raises(MeasureError):
        budget.corner_budget("tt_1p20V_27C", NOISE, {**SENSE, "coupling": 1.3}, hold, 0.05)
    with pytest.raises(MeasureError):
        budget.corner_budget("typical", NOISE, SENSE, hold, 0.05)
    with pytest.raises(KeyError):
        budget.corner_budget("tt_1p20V_27C", {"ktc_mv": 0.3}, SENSE, hold, 0.05)


def test_read_spread(tmp_path):
    good = tmp_path / "values.csv"
    good.write_text("row,where,value,unit,netlist\n"
                    "sensitivity,tt_1p20V_27C,151.9,mV/pH,schematic\n"
                    'sensitivity_spread,"tt_1p20V_27C, sigma/mean of 300 samples",0.066,sigma/mean,schematic\n')
    assert budget.read_spread(good)[0] == pytest.approx(0.066)
    missing = tmp_path / "missing.csv"
    missing.write_text("row,where,value,unit,netlist\nsensitivity,tt,151.9,mV/pH,schematic\n")
    with pytest.raises(MeasureError):
        budget.read_spread(missing)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value,unit,netlist\nsensitivity_spread,tt,abc,x,schematic\n")
    with pytest.raises(MeasureError):
        budget.read_spread(garbled)
    with pytest.raises(OSError):
        budget.read_spread(tmp_path / "absent.csv")
