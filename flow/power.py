#!/usr/bin/env python3
"""Power of the bank's shared logic: bank_ctrl routed by the stock flow, with OpenSTA at the typical corner."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run as flow  # noqa: E402

ROOT = flow.ROOT
TYPICAL_LIB = "platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
RTL = ["rtl/column_capture.sv", "rtl/bank.sv"]
VCD_SCOPE = "bank_bench/dut/control"
TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$", re.M)


class PowerError(Exception):
    pass


def total_power_uw(text):
    """The Total row of OpenSTA's report_power, in uW."""
    rows = TOTAL.findall(text)
    if len(rows) != 1:
        raise PowerError(f"{len(rows)} Total rows in the power report")
    try:
        internal, switching, leakage, total = (float(value) for value in rows[0])
    except ValueError:
        raise PowerError(f"unreadable Total row: {rows[0]}")
    if not all(math.isfinite(value) for value in (internal, switching, leakage, total)):
        raise PowerError(f"Total row is not a number: {rows[0]}")
    if total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
        raise PowerError(f"Total row does not add up: {rows[0]}")
    return total * 1e6


def activity(folder, netlist):
    """VCD of the routed bank_ctrl over one conversion of the logic bench's bank.

    The bench runs with the routed netlist in place of bank_ctrl's RTL, so that every net of the
    netlist has its own activity; from the RTL only the ports and a few registers matched."""
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    sources = [ROOT / "model/column_model.sv", netlist, cells / "sg13g2_udp.v", cells / "sg13g2_stdcell.v",
               *(ROOT / source for source in RTL), ROOT / "tests/logic/bank_bench.sv"]
    vcd = folder / "bank_ctrl.vcd"
    commands = [
        ["iverilog", "-g2012", "-I", str(ROOT / "model"), "-I", str(ROOT / "tests/logic"), "-s", "bank_bench",
         "-o", str(folder / "bank_bench.vvp"), *(str(source) for source in sources)],
        ["vvp", "-n", str(folder / "bank_bench.vvp"), f"+power_vcd={vcd}"],
    ]
    for command, log in zip(commands, [folder / "bank_bench_compile.log", folder / "bank_bench_vcd.log"]):
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
        log.write_text(done.stdout + done.stderr)
        if done.returncode:
            raise PowerError(f"{command[0]} exited with {done.returncode}, see {log}")
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise PowerError(f"no activity in {vcd}")
    return vcd


def annotated_share(text):
    """Share of the netlist's pins that the VCD annotated, from report_activity_annotation."""
    vcd = re.search(r"^vcd\s+(\d+)\s*$", text, re.M)
    unannotated = re.search(r"^unannotated\s+(\d+)\s*$", text, re.M)
    if not vcd or not unannotated:
        raise PowerError("no activity annotation in the power report")
    total = int(vcd.group(1)) + int(unannotated.group(1))
    if total == 0:
        raise PowerError("no pins in the activity annotation")
    return int(vcd.group(1)) / total


def shared_logic_power_uw(folder):
    """Route bank_ctrl in folder, annotate the bench's activity and return its power in uW."""
    folder = Path(folder).resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    try:
        results, _ = flow.run_flow("bank_ctrl", folder)
    except flow.FlowError as error:
        raise PowerError(str(error))
    vcd = activity(folder, results / "6_final.v")
    env = dict(
        os.environ,
        TYPICAL_LIB=str(flow_home / TYPICAL_LIB),
        FINAL_ODB=str(results / "6_final.odb"),
        FINAL_SPEF=str(results / "6_final.spef"),
        FLOW_SDC=str(flow.FLOW / "bank.sdc"),
        POWER_VCD=str(vcd),
        VCD_SCOPE=VCD_SCOPE,
    )
    log = folder / "power.log"
    with open(log, "w") as out:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(flow.FLOW / "power.tcl")],
                              stdout=out, stderr=subprocess.STDOUT, env=env, cwd=folder)
    text = log.read_text()
    if done.returncode or re.search(r"^\[ERROR|^Error", text, re.M):
        raise PowerError(f"OpenSTA's power run failed, see {log}")
    if annotated_share(text) < 1.0:
        raise PowerError(f"pins without activity from the bench, see {log}")
    return total_power_uw(text)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "shared_logic_power")
    try:
        power = shared_logic_power_uw(folder)
    except PowerError as error:
        print(f"shared logic power: {error}", file=sys.stderr)
        return 1
    print(f"shared_logic_power_uw = {power:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
