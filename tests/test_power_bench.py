import numpy
import pytest

from beakion import power_bench
from beakion.measure import MeasureError

COLUMN = """* column
.subckt bank_column VDDA VSSA VDDC VSSC IREF VRAMP CMP
Xbias IREF VBN VCAS VDDA VSSA bias
Xsignal N1 VS VBN VDDA VSSA follower
Xramp_follower VRAMP VR VBN VDDA VSSA follower
Xcomparator VS VR CLK CMP VDDC VSSC comparator
.ends bank_column
"""


def test_power_of_a_stepped_current_on_an_uneven_grid():
    # 1 uA for 10 ns, then 3 uA for 30 ns: 2.5 uA on average, 3 uW at 1.2 V; the plain mean of the
    # samples would be 2 uA, because the second half is sampled more sparsely
    time = [0, 2e-9, 4e-9, 6e-9, 8e-9, 10e-9, 10e-9, 25e-9, 40e-9]
    current = [-1e-6] * 6 + [-3e-6] * 3
    assert power_bench.average_power(time, current, 1.2, 0, 40e-9) == pytest.approx(3e-6)


def test_window_ends_are_interpolated():
    time = [0, 10e-9, 20e-9]
    current = [0, -2e-6, -2e-6]
    # from 5 ns: 1 uA rising to 2 uA at 10 ns, then 2 uA, mean (1.5 * 5 + 2 * 10) / 15 uA
    expected = (1.5 * 5 + 2 * 10) / 15 * 1e-6 * 1.2
    assert power_bench.average_power(time, current, 1.2, 5e-9, 20e-9) == pytest.approx(expected)


def test_a_supply_that_takes_current_in_fails():
    with pytest.raises(MeasureError):
        power_bench.average_power([0, 1e-9], [1e-6, 1e-6], 1.2, 0, 1e-9)


@pytest.mark.parametrize("start, stop", [(-1e-9, 1e-9), (0, 3e-9), (1e-9, 1e-9)])
def test_window_outside_the_run_fails(start, stop):
    with pytest.raises(MeasureError):
        power_bench.average_power([0, 1e-9, 2e-9], [-1e-6] * 3, 1.2, start, stop)


def test_supplies_are_read_by_column():
    time = numpy.linspace(0, 1e-6, 11)
    table = numpy.column_stack([time, numpy.full(11, -1e-6), numpy.full(11, -4e-6)])
    powers = power_bench.supply_powers(table, ["comparator", "capture"], 1.2, 0, 1e-6)
    assert powers == pytest.approx({"comparator": 1.2, "capture": 4.8})


def test_table_with_a_missing_column_fails():
    table = numpy.column_stack([numpy.linspace(0, 1e-6, 5), numpy.full(5, -1e-6)])
    with pytest.raises(MeasureError):
        power_bench.supply_powers(table, ["comparator", "capture"], 1.2, 0, 1e-6)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "supplies.txt"
    path.write_text("0 -1e-6 -2e-6\n1e-9 -1e-6 nan\n")
    with pytest.raises(MeasureError):
        power_bench.measure.read_table(path, 3)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        power_bench.measure.read_table(tmp_path / "supplies.txt", 3)


def test_column_power_shares_the_bank_part_out():
    figures = power_bench.column_power({"comparator": 10, "rest": 2}, {"drivers": 192, "ramp": 64}, 128, columns=64)
    assert figures["power_uw"] == pytest.approx(12 + 6)
    assert figures["slice_comparator_uw"] == 10
    assert figures["shared_ramp_uw"] == 64
    assert figures["shared_logic_uw"] == 128


def test_missing_logic_power_fails():
    with pytest.raises(MeasureError):
        power_bench.column_power({"comparator": 10}, {"drivers": 10}, 0)


def test_followers_get_a_rail_of_their_own():
    split = power_bench.split_rails(COLUMN)
    assert split.splitlines()[0].split()[1] == "bank_column_split"
    assert split.splitlines()[0].split()[-1] == "VDDF"
    assert "Xsignal N1 VS VBN VDDF VSSA follower" in split
    assert "Xramp_follower VRAMP VR VBN VDDF VSSA follower" in split
    assert "Xbias IREF VBN VCAS VDDA VSSA bias" in split
    assert split.rstrip().endswith(".ends bank_column_split")


def test_column_without_both_followers_fails():
    with pytest.raises(MeasureError):
        power_bench.split_rails(COLUMN.replace("Xramp_follower VRAMP VR VBN VDDA VSSA follower\n", ""))
    with pytest.raises(MeasureError):
        power_bench.split_rails(COLUMN.replace("bank_column", "column"))


def test_logic_power_is_read_from_the_script(tmp_path):
    assert power_bench.shared_logic_power("echo 'shared_logic_power_uw = 41.5'", tmp_path) == 41.5
    with pytest.raises(MeasureError):
        power_bench.shared_logic_power("echo 'shared_logic_power_uw = n/a'", tmp_path)
    with pytest.raises(MeasureError):
        power_bench.shared_logic_power("echo 'shared_logic_power_uw = 41.5'; exit 3", tmp_path)
