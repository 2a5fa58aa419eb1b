import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import power  # noqa: E402

REPORT = """Annotated 312 pin activities.
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential             1.2000e-05   2.0000e-06   1.0000e-09   1.4001e-05  56.0%
Combinational          4.0000e-06   5.0000e-06   1.0000e-09   9.0010e-06  36.0%
Clock                  1.0000e-06   1.0000e-06   0.0000e+00   2.0000e-06   8.0%
Macro                  0.0000e+00   0.0000e+00   0.0000e+00   0.0000e+00   0.0%
Pad                    0.0000e+00   0.0000e+00   0.0000e+00   0.0000e+00   0.0%
------------------------------------------------------------------------
Total                  1.7000e-05   8.0000e-06   2.0000e-09   2.5002e-05 100.0%
                            68.0%        32.0%         0.0%
"""


def test_total_is_read_in_microwatts():
    assert power.total_power_uw(REPORT) == pytest.approx(25.002, abs=1e-6)


def test_total_is_not_a_group_row():
    assert power.total_power_uw(REPORT) != pytest.approx(14.001)


@pytest.mark.parametrize("text", [
    "",
    REPORT.replace("Total                  1.7000e-05", "Totl                   1.7000e-05"),
    REPORT.replace("2.5002e-05 100.0%", "2.5OO2e-05 100.0%"),
    REPORT.replace("2.5002e-05 100.0%", "5.0004e-05 100.0%"),
    REPORT.replace("2.5002e-05 100.0%", "-nan 100.0%"),
    REPORT + REPORT,
])
def test_missing_or_garbled_report_fails(text):
    with pytest.raises(power.PowerError):
        power.total_power_uw(text)


ANNOTATION = """Annotated 690 pin activities.
vcd           640
unannotated    50
"""


def test_annotated_share_is_read():
    assert power.annotated_share(ANNOTATION) == pytest.approx(640 / 690)
    assert power.annotated_share(ANNOTATION.replace("640", "690").replace("50", "0")) == 1.0


@pytest.mark.parametrize("text", [
    "",
    ANNOTATION.replace("unannotated    50", "unannotated"),
    ANNOTATION.replace("vcd           640", "vcd           6x0"),
    "vcd 0\nunannotated 0\n",
])
def test_missing_or_garbled_annotation_fails(text):
    with pytest.raises(power.PowerError):
        power.annotated_share(text)
