#!/usr/bin/env python3
"""The bank's logic through the stock ORFS flow, judged at the slow and fast corners."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PLATFORM_LIB = "platforms/ihp-sg13g2/lib"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CORES = 2

SLACK = re.compile(r"(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)")
ENDPOINT = re.compile(r"^Endpoint: (\S+)", re.M)
MAX_BORROW = re.compile(r"max time borrow\s+(-?\d+\.\d+)")
ACTUAL_BORROW = re.compile(r"actual time borrow\s+(-?\d+\.\d+)")


class FlowError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def endpoint_slacks(path):
    """Slack of every endpoint; a latch counts its margin to the closing edge."""
    slacks = {}
    for block in read(path).split("Startpoint: ")[1:]:
        endpoint = ENDPOINT.search(block)
        slack = SLACK.search(block)
        if not endpoint or not slack:
            raise FlowError(f"unreadable path in {path}")
        value = float(slack.group(1))
        max_borrow = MAX_BORROW.search(block)
        actual_borrow = ACTUAL_BORROW.search(block)
        if max_borrow and actual_borrow:
            value += float(max_borrow.group(1)) - float(actual_borrow.group(1))
        name = endpoint.group(1)
        slacks[name] = min(value, slacks.get(name, value))
    if not slacks:
        raise FlowError(f"no paths in {path}")
    return slacks


def check_setup(path):
    problems = [line for line in read(path).splitlines() if line.startswith("Warning")]
    if problems:
        raise FlowError("check_setup: " + "; ".join(problems))


def route_drc(reports):
    return len(re.findall(r"violation type", read(reports / "5_route_drc.rpt")))


def time_corner(name, results, out, flow_home, antennas):
    prefix = out / f"timing_{name}"
    env = dict(
        os.environ,
        CORNER_LIB=str(flow_home / PLATFORM_LIB / CORNERS[name]),
        FINAL_ODB=str(results / "6_final.odb"),
        FINAL_SPEF=str(results / "6_final.spef"),
        FLOW_SDC=str(FLOW / "bank.sdc"),
        TIMING_PREFIX=str(prefix),
        CHECK_ANTENNAS="1" if antennas else "0",
    )
    for stale in out.glob(f"timing_{name}.*"):
        stale.unlink()
    with open(f"{prefix}.log", "w") as log:
        run = subprocess.run(
            ["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(CORES),
             str(FLOW / "timing.tcl")],
            stdout=log, stderr=subprocess.STDOUT, env=env, cwd=out)
    text = read(Path(f"{prefix}.log"))
    if run.returncode or re.search(r"^\[ERROR|^Error", text, re.M):
        raise FlowError(f"timing at {name} failed, see {prefix}.log")
    check_setup(Path(f"{prefix}.check.rpt"))
    corner = {
        "setup": endpoint_slacks(Path(f"{prefix}.setup.rpt")),
        "hold": endpoint_slacks(Path(f"{prefix}.hold.rpt")),
    }
    cells = re.search(r"^cells (\d+)", text, re.M)
    if not cells:
        raise FlowError(f"no cell count in {prefix}.log")
    corner["cells"] = int(cells.group(1))
    if antennas:
        nets = re.search(r"Found (\d+) net violations", text)
        if not nets:
            raise FlowError(f"no antenna count in {prefix}.log")
        corner["antennas"] = int(nets.group(1))
    return corner


def flow_environment():
    """The environment for ORFS, without an outer make's job server.

    Under `make -j` (make test) the flow's own make would inherit MAKEFLAGS and run its steps in
    parallel, which ORFS does not support (its floorplan step then finds no rule for its inputs)."""
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env["NUM_CORES"] = str(CORES)
    return env


def run_flow(design, out):
    """ORFS from RTL to a routed block in out/orfs; returns its results folder and reports folder."""
    work = out / "orfs"
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if work.exists():
        shutil.rmtree(work)
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "orfs.log", "w") as log:
        run = subprocess.run(
            ["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
             f"FLOW_DESIGN={design}", f"WORK_HOME={work}"],
            stdout=log, stderr=subprocess.STDOUT,
            env=flow_environment())
    if run.returncode:
        raise FlowError(f"ORFS stopped (exit {run.returncode}), see {out / 'orfs.log'}")
    return (work / "results" / "ihp-sg13g2" / design / "base",
            work / "reports" / "ihp-sg13g2" / design / "base")


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))

    start = time.monotonic()
    results, reports = run_flow("bank", out)
    flow_seconds = time.monotonic() - start

    drc = route_drc(reports)
    corners = {name: time_corner(name, results, out, flow_home, name == "slow")
               for name in CORNERS}

    for name, corner in corners.items():
        for check in ("setup", "hold"):
            endpoint, slack = min(corner[check].items(), key=lambda item: item[1])
            print(f"{name} corner: worst {check} slack {slack:.3f} ns at {endpoint}")
    print(f"routed cells: {corners['slow']['cells']} (fill excluded)")
    print(f"detailed route DRC: {drc}, antenna nets: {corners['slow']['antennas']}")
    print(f"run time: ORFS {flow_seconds:.0f} s, all {time.monotonic() - start:.0f} s")

    setup = min(min(corner["setup"].values()) for corner in corners.values())
    hold = min(min(corner["hold"].values()) for corner in corners.values())
    print(f"route_violations = {drc + corners['slow']['antennas']}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
