import math

import numpy
import pytest

from beakion import model_bench
from beakion.measure import MeasureError

KELVIN = 300.15


def thermal_voltage():
    return model_bench.thermal_voltage(KELVIN)


def test_slope_factor_from_two_currents():
    step = 7e-3
    high = 30e-9 * math.exp(step / 2 / (1.4 * thermal_voltage()))
    low = 30e-9 * math.exp(-step / 2 / (1.4 * thermal_voltage()))
    assert model_bench.slope_factor(step / 2, high, -step / 2, low, KELVIN) == pytest.approx(1.4, rel=1e-6)


def test_slope_factor_rejects_a_falling_current():
    with pytest.raises(MeasureError):
        model_bench.slope_factor(3.5e-3, 28e-9, -3.5e-3, 32e-9, KELVIN)


@pytest.mark.parametrize("current", [0.0, -30e-9])
def test_slope_factor_rejects_a_current_that_is_not_positive(current):
    with pytest.raises(MeasureError):
        model_bench.slope_factor(3.5e-3, 32e-9, -3.5e-3, current, KELVIN)


def test_thermal_voltage_at_27_c():
    assert thermal_voltage() == pytest.approx(25.865e-3, rel=1e-4)


def test_sensitivity_error_from_known_values():
    assert model_bench.sensitivity_error_pct(140.0, 150.0) == pytest.approx(6.6667, rel=1e-4)
    assert model_bench.sensitivity_error_pct(160.0, 150.0) == pytest.approx(6.6667, rel=1e-4)


def test_sensitivity_error_catches_a_factor_of_two_and_a_sign():
    assert model_bench.sensitivity_error_pct(300.0, 150.0) == pytest.approx(100.0)
    assert model_bench.sensitivity_error_pct(-150.0, 150.0) == pytest.approx(200.0)


def test_sensitivity_error_needs_a_positive_reference():
    with pytest.raises(MeasureError):
        model_bench.sensitivity_error_pct(150.0, 0.0)


def test_chord_sensitivity_rises_with_ph():
    assert model_bench.chord_sensitivity({6.75: 0.786, 7.0: 0.825, 7.25: 0.862}) == pytest.approx(152.0)
    assert model_bench.chord_sensitivity({6.75: 0.862, 7.25: 0.786}) == pytest.approx(-152.0)


def test_chord_sensitivity_needs_both_ends():
    with pytest.raises(MeasureError):
        model_bench.chord_sensitivity({6.75: 0.786, 7.0: 0.825})


def test_follower_line():
    inputs = numpy.linspace(0.7, 1.2, 11)
    gain, offset = model_bench.line_fit(inputs, 0.88 * inputs - 0.14)
    assert gain == pytest.approx(0.88)
    assert offset == pytest.approx(0.14)


def test_decision_threshold_between_last_zero_and_first_one():
    difference = [-1e-3, -0.5e-3, 0.1e-3, 0.05e-3, 0.6e-3]
    assert model_bench.decision_threshold(difference, [0, 0, 1, 0, 1]) == pytest.approx(0.075e-3)


def test_decision_threshold_needs_a_flip():
    with pytest.raises(MeasureError):
        model_bench.decision_threshold([-1e-3, 0.0, 1e-3], [0, 0, 0])


def test_comparator_edges_and_delay():
    time = numpy.arange(0, 20e-9, 10e-12)
    clock = numpy.where((time % 5e-9) >= 1e-9, 1.2, 0.0)
    clock[(time % 5e-9) >= 3.5e-9] = 0.0
    output = numpy.where(time >= 11.8e-9, 1.2, 0.0)
    plus = numpy.full_like(time, 0.8)
    minus = 0.8 - numpy.where(time > 8e-9, 1e-3, -1e-3)
    edges, difference, decision = model_bench.comparator_edges(time, clock, output, plus, minus, 1.2)
    assert edges[:3] == pytest.approx([1e-9, 6e-9, 11e-9], abs=20e-12)
    assert difference[:3] == pytest.approx([-1e-3, -1e-3, 1e-3])
    assert decision[:3].tolist() == [0, 0, 1]
    assert model_bench.first_rise_delay(time, output, edges[2], 1.2) == pytest.approx(0.8e-9, abs=20e-12)


MODEL_OUTPUT = """VCD info: nothing
model ph = 6.750000 n1 = 0.786123 code = 207
model ph = 7.000000 n1 = 0.824812 code = 188
model ph = 7.250000 n1 = 0.861500 code = 170
"""


# regeneration: delay = a + tau * ln(1 / overdrive)
def test_regeneration_time_from_two_overdrives():
    tau, a = 60e-12, 0.5e-9
    delay = lambda overdrive: a + tau * math.log(1 / overdrive)
    assert model_bench.regeneration_time((0.1e-3, delay(0.1e-3)), (2e-3, delay(2e-3))) == pytest.approx(tau, rel=1e-9)
    # a factor of two in either overdrive moves tau by ln 2 over ln 20, not by nothing
    assert model_bench.regeneration_time((0.2e-3, delay(0.1e-3)), (2e-3, delay(2e-3))) > 1.2 * tau


@pytest.mark.parametrize("small, large", [
    ((2e-3, 1.0e-9), (0.1e-3, 1.2e-9)),
    ((0.0, 1.2e-9), (2e-3, 1.0e-9)),
    ((-0.1e-3, 1.2e-9), (2e-3, 1.0e-9)),
    ((1.6e-3, 1.2e-9), (2e-3, 1.0e-9)),
    ((0.1e-3, 0.9e-9), (2e-3, 1.0e-9)),
])
def test_regeneration_time_rejects_swapped_close_or_faster_small_overdrive(small, large):
    with pytest.raises(MeasureError):
        model_bench.regeneration_time(small, large)


def test_drain_slope_per_volt_of_n0():
    # 2% less current for every 0.2 V that N0 falls is 0.1 per volt, with N0 falling
    assert model_bench.drain_slope((0.0, -0.2, -0.4), (30e-9, 29.4e-9, 28.8e-9)) == pytest.approx(0.1)
    assert model_bench.drain_slope((0.0, -0.2, -0.4), (28.8e-9, 29.4e-9, 30e-9)) < 0


@pytest.mark.parametrize("currents", [(30e-9, 0.0, 28.8e-9), (30e-9, 29.4e-9), (30e-9, float("nan"), 28.8e-9)])
def test_drain_slope_needs_positive_currents_at_every_level(currents):
    with pytest.raises(MeasureError):
        model_bench.drain_slope((0.0, -0.2, -0.4), currents)


def test_code_estimate_counts_clock_periods():
    # 0.4 V below a 1.2 V start at 0.4 V/us is 1 us, 200 periods of 5 ns
    assert model_bench.code_estimate(0.8, 1.2, 0.4e6) == pytest.approx(200)
    assert model_bench.code_estimate(0.9, 1.2, 0.4e6) < model_bench.code_estimate(0.8, 1.2, 0.4e6)
    with pytest.raises(MeasureError):
        model_bench.code_estimate(0.8, 1.2, -0.4e6)


def test_code_errors_take_the_worst_step_and_code():
    model = {6.75: 210.0, 7.0: 190.0, 7.25: 171.0}
    transistors = {6.75: 208.0, 7.0: 189.0, 7.25: 172.5}
    # steps 20 and 19 against 19 and 16.5; codes differ by 2, 1 and 1.5
    assert model_bench.code_errors(model, transistors) == (2.5, 2.0)
    assert model_bench.code_errors(transistors, model) == (2.5, 2.0)


def test_code_errors_need_every_ph():
    with pytest.raises(MeasureError):
        model_bench.code_errors({6.75: 210.0, 7.0: 190.0}, {6.75: 208.0, 7.0: 189.0, 7.25: 172.5})


def test_model_output_is_read_in_order():
    rows = model_bench.read_model_output(MODEL_OUTPUT, model_bench.PH_STEPS)
    assert rows == [(6.75, 0.786123, 207), (7.0, 0.824812, 188), (7.25, 0.8615, 170)]


@pytest.mark.parametrize("text", [
    MODEL_OUTPUT.replace("code = 188", "code = x"),
    MODEL_OUTPUT.replace("n1 = 0.824812", "n1 = nan"),
    MODEL_OUTPUT.replace("model ph = 7.250000 n1 = 0.861500 code = 170\n", ""),
    MODEL_OUTPUT.replace("ph = 7.000000", "ph = 7.100000"),
    MODEL_OUTPUT.replace("code = 170", "code = 170 extra"),
    "",
])
def test_garbled_or_missing_model_output_raises(text):
    with pytest.raises(MeasureError):
        model_bench.read_model_output(text, model_bench.PH_STEPS)


def test_printed_parameters_read_back_in_si():
    figures = {"vdd": 1.2, "temp_c": 27.0, "i_reset": 29.8e-9, "slope_n": 1.41, "drain_slope": 0.05, "c0": 68e-15, "c_hold": 48e-15,
               "c_fg": 58e-15, "fg_release": -1.4e-3, "follower_gain": 0.88, "follower_offset": 0.1425,
               "ramp_start": 1.2046, "ramp_start_node": 1.2033, "ramp_slope": 4.0e5, "cmp_offset": 0.2e-3,
               "cmp_delay": 0.8e-9, "cmp_level": 0.71, "cmp_delay_slope": 0.7e-9, "cmp_offsets": [0.2e-3] * 3,
               "cmp_overdrive": 0.6e-3, "cmp_tau": 45e-12, "p0_step": 20.0e-3, "p1_step": 26.2e-3, "s0_close_step": -3.5e-3,
               "s0_open_step": 6.4e-3, "fg_current": -12e-15, "fg_conductance": 4e-15, "c_fg_total": 84e-15}
    text = "\n".join(model_bench.parameter_lines(figures) + ["vdd = 1.2", "temp_c = 27"])
    back = model_bench.model_parameters(model_bench.figures_from_lines(text))
    wanted = model_bench.model_parameters(figures)
    assert back.keys() == wanted.keys()
    for name in wanted:
        assert back[name] == pytest.approx(wanted[name], rel=1e-6)
    assert back["C0"] + back["C_HOLD"] == pytest.approx(116e-15)
    assert back["RAMP_SLOPE"] > 0
    assert back["S0_CLOSE_STEP"] == pytest.approx(-3.5e-3)
    assert back["FG_CURRENT"] == pytest.approx(-12e-15) and back["FG_CONDUCTANCE"] == pytest.approx(4e-15)


# FG leak: the current into FG falls by the conductance for each volt above the released level
def leak_run(current, conductance, release):
    def run(name, body, names):
        assert name == "fg_leak" and "Vrst rst_in 0 0" in body
        levels = [float(word) for word in body.split("Vfg plate fg_level PWL(")[1].split(")")[0].split()[1::2]]
        held = sorted(set(levels), key=levels.index)
        return {f"current_{k}": current - conductance * (level - release) for k, level in enumerate(held)}
    return run


@pytest.mark.parametrize("current, conductance", [(-30e-15, 4e-15), (12e-15, 200e-12), (-5e-15, 0.0)])
def test_fg_leak_current_and_conductance(current, conductance):
    leak = model_bench.fg_leak_parameters(leak_run(current, conductance, -1.5e-3), 1.2, -1.5e-3)
    assert leak["fg_current"] == pytest.approx(current, rel=1e-6, abs=1e-21)
    assert leak["fg_conductance"] == pytest.approx(conductance, rel=1e-6, abs=1e-21)


def test_fg_leak_conductance_sign():
    # a current that rises with the level is a negative conductance, kept as measured
    leak = model_bench.fg_leak_parameters(leak_run(0.0, -2e-12, 0.0), 1.2, 0.0)
    assert leak["fg_conductance"] == pytest.approx(-2e-12)


def test_fg_leak_needs_every_level():
    def run(name, body, names):
        return {"current_0": 1e-15, "current_1": 2e-15}
    with pytest.raises(KeyError):
        model_bench.fg_leak_parameters(run, 1.2, 0.0)


# Switch steps
# N0 discharges at 0.45 mV/ns, P0 opens at 80 ns with a 20 mV step; S0 closes at 1400 ns onto N1
# at 1.226 V, settles for 20 ns and keeps discharging both at 0.26 mV/ns.
STEP_TIME = numpy.arange(0, 1600e-9, 0.5e-9)


def discharge_with_step(edge=80e-9, step=20e-3):
    before = numpy.full_like(STEP_TIME, 1.198)
    after = 1.198 + step - 0.45e6 * (STEP_TIME - edge)
    return numpy.where(STEP_TIME < edge, before, after)


def test_edge_step_through_a_discharge():
    level = discharge_with_step()
    assert model_bench.edge_step(STEP_TIME, level, 80e-9, (-30e-9, -3e-9), (5e-9, 60e-9)) == pytest.approx(20e-3, abs=1e-6)
    assert model_bench.line_at(STEP_TIME, level, 80e-9, (5e-9, 60e-9)) - 1.2 == pytest.approx(18e-3, abs=1e-6)


def test_close_step_against_charge_sharing():
    c0, c_hold, edge = 68e-15, 48e-15, 1400e-9
    n0_edge, n1_edge = 0.58, 1.226
    shared = (c0 * n0_edge + c_hold * n1_edge) / (c0 + c_hold) - 3.5e-3
    joined = shared - 0.26e6 * (STEP_TIME - edge) + 0.2 * numpy.exp(-(STEP_TIME - edge) / 4e-9)
    n0 = numpy.where(STEP_TIME < edge, n0_edge - 0.45e6 * (STEP_TIME - edge), joined)
    n1 = numpy.where(STEP_TIME < edge, n1_edge, joined)
    step = model_bench.close_step(STEP_TIME, n0, n1, edge, (-35e-9, -3e-9), (40e-9, 180e-9), c0, c_hold)
    assert step == pytest.approx(-3.5e-3, abs=2e-6)


def test_pedestal_adds_the_steps_as_the_model_does():
    figures = {"c0": 60e-15, "c_hold": 40e-15, "p0_step": 20e-3, "p1_step": 25e-3, "s0_close_step": -4e-3,
               "s0_open_step": 6e-3}
    assert model_bench.pedestal(figures) == pytest.approx(24e-3)


def test_step_needs_samples_in_its_window():
    with pytest.raises(MeasureError):
        model_bench.edge_step(STEP_TIME, discharge_with_step(), 80e-9, (-30e-9, -3e-9), (2000e-9, 2100e-9))


def test_garbled_waveform_raises():
    level = discharge_with_step()
    level[200] = numpy.nan
    with pytest.raises(MeasureError):
        model_bench.edge_step(STEP_TIME, level, 80e-9, (-30e-9, -3e-9), (5e-9, 60e-9))
    with pytest.raises(MeasureError):
        model_bench.edge_step(STEP_TIME[::-1], discharge_with_step(), 80e-9, (-30e-9, -3e-9), (5e-9, 60e-9))
    with pytest.raises(MeasureError):
        model_bench.edge_step(STEP_TIME, discharge_with_step()[:-1], 80e-9, (-30e-9, -3e-9), (5e-9, 60e-9))


def test_close_step_needs_positive_capacitances():
    level = discharge_with_step()
    with pytest.raises(MeasureError):
        model_bench.close_step(STEP_TIME, level, level, 1400e-9, (-35e-9, -3e-9), (40e-9, 180e-9), 68e-15, 0.0)


# bank model output: one line a column and pH
def bank_text(codes):
    return "\n".join(f"bank column = {k} ph = {ph:.6f} offset = 1.0e-03 code = {code}"
                     for k, column in enumerate(codes) for ph, code in column.items()) + "\n"


BANK_CODES = [{6.75: 206, 7.0: 185, 7.25: 166}, {6.75: 162, 7.0: 150, 7.25: 140}, {6.75: 250, 7.0: 228, 7.25: 209}]


def test_bank_output_read_by_column():
    assert model_bench.read_bank_output(bank_text(BANK_CODES), 3) == BANK_CODES


@pytest.mark.parametrize("text", [
    bank_text(BANK_CODES).replace("code = 150", "code = x"),
    bank_text(BANK_CODES).replace("bank column = 2 ph = 7.250000 offset = 1.0e-03 code = 209\n", ""),
    bank_text(BANK_CODES).replace("column = 2", "column = 3"),
    bank_text(BANK_CODES) + "bank column = 0 ph = 7.000000 offset = 1.0e-03 code = 185\n",
    bank_text(BANK_CODES).replace("code = 209", "code = 300"),
    "",
])
def test_garbled_or_missing_bank_output_raises(text):
    with pytest.raises(MeasureError):
        model_bench.read_bank_output(text, 3)


def test_bank_summary():
    summary = model_bench.bank_summary(BANK_CODES)
    # column 1 steps only 10, column 2 reads 250 at pH 6.75: one of three in the window
    assert summary["bank_window_share"] == pytest.approx(1 / 3)
    assert summary["bank_step_min"] == 10
    assert summary["bank_code_700_sigma"] == pytest.approx(numpy.std([185, 150, 228], ddof=1))
    assert model_bench.bank_summary(BANK_CODES[::-1]) == pytest.approx(summary)
    with pytest.raises(MeasureError):
        model_bench.bank_summary([])
