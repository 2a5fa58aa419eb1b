import math

import numpy
import pytest

from beakion import measure

CHARGE = 1.602176634e-19


def white(level, low=1.0, high=1e10, points=200):
    frequency = numpy.geomspace(low, high, points)
    return frequency, numpy.full_like(frequency, level)


def test_white_current_over_window_gives_shot_charge():
    current, window = 30e-9, 1.52e-6
    frequency, power = white(2 * CHARGE * current)
    variance = measure.integrated_variance(frequency, power, window)
    assert variance == pytest.approx(CHARGE * current * window, rel=0.01)


def test_window_length_scales_variance():
    frequency, power = white(1e-26)
    short = measure.integrated_variance(frequency, power, 1e-6)
    long = measure.integrated_variance(frequency, power, 2e-6)
    assert long / short == pytest.approx(2.0, rel=0.01)


def test_baseline_of_sixteen_adds_one_sixteenth_for_white_noise():
    frequency, power = white(1e-26)
    alone = measure.integrated_variance(frequency, power, 1.52e-6)
    read = measure.integrated_variance(frequency, power, 1.52e-6, 1.6e-6, 16)
    assert read / alone == pytest.approx(1 + 1 / 16, rel=0.01)


def test_baseline_removes_most_of_a_slow_drift():
    frequency = numpy.geomspace(1.0, 1e9, 400)
    power = 1e-20 / frequency**2
    alone = measure.integrated_variance(frequency, power, 1.52e-6)
    read = measure.integrated_variance(frequency, power, 1.52e-6, 1.6e-6, 16)
    assert read < alone / 100


def test_sampled_white_noise_over_band():
    frequency, power = white(1e-12, 1.0, 1e6, 50)
    assert measure.rms_over_band(frequency, power, 10.0, 1e6) == pytest.approx(math.sqrt(1e-12 * (1e6 - 10)), rel=0.01)
    with pytest.raises(measure.MeasureError):
        measure.rms_over_band(frequency, power, 10.0, 1e7)


def test_kt_over_c():
    assert measure.kt_over_c(100e-15, 300.0) == pytest.approx(203.5e-6, rel=0.01)
    with pytest.raises(measure.MeasureError):
        measure.kt_over_c(0.0, 300.0)


def test_quadrature():
    assert measure.quadrature([3.0, 4.0]) == pytest.approx(5.0)


def test_figures_are_read_and_the_last_print_wins():
    text = "noise = 1\nsens_mv_per_ph   =  1.4e+02 from=1\nnoise = 2.5\n"
    assert measure.read_figures(text, ["noise", "sens_mv_per_ph"]) == {"noise": 2.5, "sens_mv_per_ph": 140.0}


@pytest.mark.parametrize("text", ["", "noise = \n", "noise = abc\n", "noise = nan\n", "other = 1\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(measure.MeasureError):
        measure.read_figures(text, ["noise"])


def test_spectrum_squares_the_density(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text("10 2e-9\n100 1e-9\n")
    frequency, power = measure.spectrum(path)
    assert list(frequency) == [10, 100]
    assert power[0] == pytest.approx(4e-18)


@pytest.mark.parametrize("text", ["10 1e-9\n", "10 1e-9\n100\n", "10 1e-9\n100 x\n", "100 1e-9\n10 1e-9\n", "10 -1\n100 1\n"])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.spectrum(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(OSError):
        measure.spectrum(tmp_path / "absent.txt")


def test_pair_noise_over_integration_time():
    frequency, power = white(1e-16, 1e3, 1e12, 400)
    assert math.sqrt(measure.pair_input_variance(frequency, power, 0.1e-9)) == pytest.approx(1e-3, rel=0.02)
    shorter = measure.pair_input_variance(frequency, power, 0.05e-9)
    assert shorter / measure.pair_input_variance(frequency, power, 0.1e-9) == pytest.approx(2.0, rel=0.02)
    with pytest.raises(measure.MeasureError):
        measure.pair_input_variance(frequency, power, 0.0)


def test_run_text_reads_the_deck_log_then_the_post_log(tmp_path):
    (tmp_path / "run.log").write_text("gain = 0.9\n")
    (tmp_path / "post.log").write_text("step = 16\n")
    assert measure.read_figures(measure.run_text(tmp_path), ["gain", "step"]) == {"gain": 0.9, "step": 16.0}


def test_run_text_reads_a_command_log(tmp_path):
    (tmp_path / "command.log").write_text("failures = 3\n")
    assert measure.read_figures(measure.run_text(tmp_path), ["failures"]) == {"failures": 3.0}


def test_run_text_needs_exactly_one_run_log(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.run_text(tmp_path)
    (tmp_path / "run.log").write_text("a = 1\n")
    (tmp_path / "command.log").write_text("a = 2\n")
    with pytest.raises(measure.MeasureError):
        measure.run_text(tmp_path)


def test_run_main_ends_a_failed_script_with_exit_1_and_one_line(capsys):
    def failing():
        raise measure.MeasureError("no figure vn1")

    with pytest.raises(SystemExit) as ended:
        measure.run_main(failing, "budget")
    assert ended.value.code == 1
    assert capsys.readouterr().err == "budget failed: no figure vn1\n"


def test_run_main_returns_after_a_good_script_and_lets_a_bug_through():
    ran = []
    measure.run_main(lambda: ran.append(1), "transfer")
    assert ran == [1]

    def buggy():
        raise ZeroDivisionError("a bug, not a measurement")

    with pytest.raises(ZeroDivisionError):
        measure.run_main(buggy, "transfer")


def test_run_main_ends_on_the_extra_types_only_when_named():
    def missing_key():
        raise KeyError("SIGNOFF_VDD")

    with pytest.raises(SystemExit) as ended:
        measure.run_main(missing_key, "noise bench", also=(KeyError,))
    assert ended.value.code == 1
    with pytest.raises(KeyError):
        measure.run_main(missing_key, "budget")
