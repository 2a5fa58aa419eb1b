"""The far-column benches copy the phase and ramp drivers of bank_drivers; they must not drift apart."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# bank_drivers output port and the bench's net for it
OUTPUTS = {"PRE_B": "pre_near", "SMP_B": "smp_near", "HRST_B": "hrst_near", "RST": "rst_near",
           "RRST_B": "rrst_b", "RAMP_EN": "ramp_en"}


def drivers_by_output(text, outputs):
    """Sorted kit cell names driving each output net, from the instance lines of a netlist.

    An instance with m = k counts as k cells."""
    found = {net: [] for net in outputs}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 2 or words[1] not in found:
            continue
        cells = [word for word in words[2:] if word.startswith("sg13g2_")]
        if not cells:
            continue
        multiplier = 1
        for word in words:
            if word.lower().startswith("m="):
                multiplier = int(word[2:])
        found[words[1]].extend([cells[0]] * multiplier)
    return {net: sorted(cells) for net, cells in found.items()}


def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends", text)
    assert match, f"no subcircuit {name}"
    return match[0]


def test_bench_drivers_match_bank_drivers():
    bank = drivers_by_output(subcircuit((ROOT / "circuits/bank_drivers.spice").read_text(), "bank_drivers"), OUTPUTS)
    bench = drivers_by_output((ROOT / "benches/bank_shared.inc").read_text(), OUTPUTS.values())
    assert all(bank.values())
    assert {net: bank[port] for port, net in OUTPUTS.items()} == bench


def test_a_missing_driver_is_seen():
    text = "Xa PRE_B in VDD VSS sg13g2_buf_16\nXb PRE_B in VDD VSS sg13g2_buf_16\n"
    assert drivers_by_output(text, ["PRE_B"]) == {"PRE_B": ["sg13g2_buf_16", "sg13g2_buf_16"]}
    assert drivers_by_output(text.splitlines()[0], ["PRE_B"]) != drivers_by_output(text, ["PRE_B"])


def test_a_multiplier_counts_as_that_many_cells():
    pair = "Xa PRE_B in VDD VSS sg13g2_buf_16\nXb PRE_B in VDD VSS sg13g2_buf_16\n"
    assert drivers_by_output("Xa PRE_B in VDD VSS sg13g2_buf_16 m=2\n", ["PRE_B"]) == drivers_by_output(pair, ["PRE_B"])
    assert drivers_by_output("Xa PRE_B in VDD VSS sg13g2_buf_16 m=3\n", ["PRE_B"]) != drivers_by_output(pair, ["PRE_B"])
