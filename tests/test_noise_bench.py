import pytest

from beakion import noise_bench
from beakion.measure import MeasureError

NETLIST = """* cells
.subckt integrator COL N1 VCAS PRE_B SMP_B HRST_B VDD VSS
XC0 N0 VSS cap_cmim w=6.4u l=6.4u
XCH N1 VSS cap_cmim w=4.6u l=4.5u
.ends integrator
.subckt comparator INP INN CLK OUT VDD VSS
XM1 p1 INP tail VDD sg13_lv_pmos w=3u l=0.13u as=1.02p
.ends comparator
"""


def test_device_sizes_are_read_from_their_own_subcircuit():
    assert noise_bench.subcircuit_device(NETLIST, "integrator", "XCH") == pytest.approx((4.6e-6, 4.5e-6))
    assert noise_bench.subcircuit_device(NETLIST, "comparator", "XM1", "sg13_lv_pmos") == pytest.approx((3e-6, 0.13e-6))


@pytest.mark.parametrize("cell, device", [("integrator", "XC9"), ("ramp_gen", "XCR"), ("comparator", "XCH")])
def test_missing_device_fails(cell, device):
    with pytest.raises(MeasureError):
        noise_bench.subcircuit_device(NETLIST, cell, device)


def test_size_without_unit_fails():
    with pytest.raises(MeasureError):
        noise_bench.subcircuit_device(NETLIST.replace("w=6.4u", "w=6.4e-6"), "integrator", "XC0")
