import pytest

from beakion import crossings
from beakion.measure import MeasureError

RUN = """ngspice run
vgs_mv = 276.5
headroom_mv = 392.5
gain = 0.91
"""


def write_run(folder, bench, corner, text):
    (folder / f"{bench}@{corner}.log").write_text(f"{bench} {corner}: ...\n")
    run = folder / f"{bench}@{corner}" / "spec" / bench / corner
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


def test_figures_of_the_named_bench_and_corner(tmp_path):
    write_run(tmp_path, "follower", "ss_1p08V_0C", RUN)
    assert crossings.figures(tmp_path, "follower", "ss_1p08V_0C") == {"headroom_mv": 392.5, "vgs_mv": 276.5, "gain": 0.91}


def test_other_corner_fails(tmp_path):
    write_run(tmp_path, "follower", "ss_1p08V_0C", RUN)
    with pytest.raises(MeasureError):
        crossings.figures(tmp_path, "follower", "ff_1p08V_70C")


def test_garbled_figure_fails(tmp_path):
    write_run(tmp_path, "follower", "ss_1p08V_0C", RUN.replace("gain = 0.91", "gain = nan"))
    with pytest.raises(MeasureError):
        crossings.figures(tmp_path, "follower", "ss_1p08V_0C")


def test_table_marks_a_run_that_printed_nothing(tmp_path):
    write_run(tmp_path, "follower", "ss_1p08V_0C", RUN)
    write_run(tmp_path, "follower", "ff_1p08V_70C", "timestep too small\n")
    text = crossings.table(tmp_path)
    assert "headroom_mv 392.5" in text
    assert "did not run: not printed: headroom_mv, vgs_mv, gain" in text


def test_empty_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        crossings.table(tmp_path)


def test_post_script_figures_count(tmp_path):
    write_run(tmp_path, "column", "ff_1p08V_70C", "ngspice run\n")
    post = tmp_path / "column@ff_1p08V_70C" / "spec" / "column" / "ff_1p08V_70C" / "post.log"
    post.write_text("code_675 = 204\ncode_700 = 186\ncode_725 = 170\nstep_min_codes = 16\n")
    assert crossings.figures(tmp_path, "column", "ff_1p08V_70C")["step_min_codes"] == 16


def test_hold_figures_keep_their_signs(tmp_path):
    text = "retained_low = 0.573\nretained_high = 0.878\ncurrent_up_fa = 128.3\ncurrent_down_fa = -36.4\nfg_mv = 170\n"
    write_run(tmp_path, "hold", "ff_1p08V_70C", text)
    shown = crossings.figures(tmp_path, "hold", "ff_1p08V_70C")
    assert shown["current_down_fa"] == -36.4
    assert shown["retained_low"] < shown["retained_high"]


def test_hold_without_its_currents_fails(tmp_path):
    write_run(tmp_path, "hold", "ff_1p08V_70C", "retained_low = 0.573\nretained_high = 0.878\n")
    with pytest.raises(MeasureError):
        crossings.figures(tmp_path, "hold", "ff_1p08V_70C")
