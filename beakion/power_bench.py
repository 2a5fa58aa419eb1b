"""Power of one bank column: its own slice plus a 64th of the bank's shared part."""
import os
import re
import subprocess
from pathlib import Path

import numpy

from beakion import measure

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = 64
CYCLE = 5e-9
FRAME = 320 * CYCLE
T0 = 20e-9

# supply sources of the deck, in the order of the wrdata columns after time
SLICE_SUPPLIES = ("comparator", "capture", "followers", "rest")
SHARED_SUPPLIES = ("drivers", "ramp", "bias")
SUPPLIES = SLICE_SUPPLIES + SHARED_SUPPLIES


def average_power(time, current, vdd, start, stop):
    """Mean power in W that an ideal supply of vdd delivers between start and stop.

    current is ngspice's branch current of the source, negative while it delivers. The samples are
    not evenly spaced, so the current is integrated over time, with both ends interpolated."""
    time, current = numpy.asarray(time, float), numpy.asarray(current, float)
    if len(time) != len(current) or len(time) < 2:
        raise measure.MeasureError("time and current must be two or more samples of equal length")
    if numpy.any(numpy.diff(time) < 0):
        raise measure.MeasureError("time does not rise")
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError(f"window {start} to {stop} s lies outside the run ({time[0]} to {time[-1]} s)")
    inside = (time > start) & (time < stop)
    grid = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.concatenate(([numpy.interp(start, time, current)], current[inside],
                                [numpy.interp(stop, time, current)]))
    charge = float(numpy.trapezoid(values, grid))
    power = -charge / (stop - start) * vdd
    if not power > 0:
        raise measure.MeasureError(f"supply delivers {power} W, not a positive power")
    return power


def supply_powers(table, names, vdd, start, stop):
    """Mean power in uW of each supply, from a wrdata table of time and one current column per name."""
    if table.shape[1] != len(names) + 1:
        raise measure.MeasureError(f"expected {len(names) + 1} columns (time and {len(names)} currents), "
                                   f"found {table.shape[1]}")
    return {name: average_power(table[:, 0], table[:, index + 1], vdd, start, stop) * 1e6
            for index, name in enumerate(names)}


def column_power(slice_uw, shared_uw, logic_uw, columns=COLUMNS):
    """Per-column power: the slice, plus the shared analog part and the shared logic over the columns."""
    if columns < 1:
        raise measure.MeasureError(f"{columns} columns")
    if logic_uw <= 0:
        raise measure.MeasureError(f"shared logic power {logic_uw} uW is not positive")
    slice_total, shared_total = sum(slice_uw.values()), sum(shared_uw.values())
    figures = {"power_uw": slice_total + (shared_total + logic_uw) / columns,
               "slice_uw": slice_total,
               "shared_uw": shared_total + logic_uw}
    figures.update({f"slice_{name}_uw": value for name, value in slice_uw.items()})
    figures.update({f"shared_{name}_uw": value for name, value in shared_uw.items()})
    figures["shared_logic_uw"] = logic_uw
    return figures


def split_rails(subcircuit_text, cell="bank_column", follower="follower"):
    """The column's subcircuit with both followers moved from VDDA to a port of their own, VDDF.

    The power deck feeds VDDF from its own source, so the followers' share is read apart while
    every device stays as the column has it."""
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\b(.*?)^\.ends\b[^\n]*", subcircuit_text)
    if not match:
        raise measure.MeasureError(f"no subcircuit {cell}")
    lines = match[0].splitlines()
    header = lines[0].split()
    if "VDDA" not in header:
        raise measure.MeasureError(f"{cell} has no VDDA port")
    lines[0] = " ".join([header[0], f"{cell}_split"] + header[2:] + ["VDDF"])
    moved = 0
    for index, line in enumerate(lines[1:], 1):
        words = line.split()
        if words and words[0].upper().startswith("X") and words[-1] == follower:
            if words.count("VDDA") != 1:
                raise measure.MeasureError(f"follower line without exactly one VDDA: {line}")
            lines[index] = line.replace("VDDA", "VDDF")
            moved += 1
    if moved != 2:
        raise measure.MeasureError(f"expected two followers in {cell}, found {moved}")
    lines[-1] = f".ends {cell}_split"
    return "\n".join(lines)


def shared_logic_power(command, root=ROOT, timeout=1200):
    """The shared logic's power in uW, as the logic's power script prints it."""
    done = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=timeout, shell=True)
    if done.returncode != 0:
        raise measure.MeasureError(f"{command} failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return measure.read_figures(done.stdout, ["shared_logic_power_uw"])["shared_logic_power_uw"]
