"""Error of one pH reading at each corner, from the column's own bench runs.

A reading is one conversion less the flow's baseline, the mean of the 16 conversions that follow the
discarded first one after an FG reset. Random terms come from the noise bench, the FG's capacitance,
coupling and reset step from the sense bench, its drift and decay from the hold bench, and the gain
spread from a mismatch run of the sense bench."""
import argparse
import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from beakion import measure  # noqa: E402

CORNERS = ["tt_1p20V_27C", "ss_1p08V_0C", "ff_1p32V_70C"]
CONFIG = "signoff/beakion.toml"

FRAME = 1.6e-6
BASELINE = 16
HOLD_STEP_PH = 0.25
LONGEST_HOLD = 10.0
NERNST_27C = 0.046
KELVIN_OFFSET = 273.15

# noise terms at N1, per reading, as the noise bench prints them (mV)
NOISE_TERMS = {
    "ktc_mv": "precharge, hold reset and sampling kT/C",
    "shot_mv": "discharge shot noise",
    "flicker_mv": "ISFET flicker",
    "follower_mv": "signal and ramp followers",
    "comparator_mv": "comparator",
    "ramp_mv": "ramp reset kT/C and ramp current",
    "quantization_mv": "quantization",
}
SENSE_FIGURES = ["sens_mv_per_ph", "cfg_ff", "coupling", "fg_release_mv"]
HOLD_FIGURES = ["drift_mv_per_ms", "signal_kept", "span_ms"]


def corner_kelvin(corner):
    """Temperature of a corner named like tt_1p20V_27C."""
    try:
        return float(corner.rsplit("_", 1)[1].rstrip("C")) + KELVIN_OFFSET
    except (IndexError, ValueError):
        raise measure.MeasureError(f"no temperature in corner name {corner!r}")


def fg_mv_per_ph(coupling, kelvin):
    """FG shift for one pH: the electrolyte's Nernstian slope, scaled with temperature, times the coupling."""
    if not 0 < coupling < 1:
        raise measure.MeasureError(f"coupling {coupling} is not between 0 and 1")
    return 1e3 * coupling * NERNST_27C * kelvin / (27 + KELVIN_OFFSET)


def fg_capacitance(cfg_own, coupling):
    """Total FG capacitance, its own plus the passivation that gives the coupling."""
    if cfg_own <= 0:
        raise measure.MeasureError(f"FG capacitance {cfg_own} is not positive")
    return cfg_own / (1 - coupling)


def drift_ph(drift_rate, elapsed, fg_per_ph):
    """pH error of an FG that drifts at drift_rate (mV/s) for elapsed seconds, with its sign."""
    return drift_rate * elapsed / fg_per_ph


def baseline_middle():
    """Time from the release to the middle of the baseline: one conversion discarded, then 16."""
    return FRAME * (1 + BASELINE / 2)


def decay_time(kept, span):
    """Time constant of a step that keeps kept of itself over span: negative for one that grows,
    infinite for one that neither grows nor decays."""
    if not kept > 0 or not span > 0:
        raise measure.MeasureError(f"no decay time from {kept} of a step kept over {span} s")
    return math.inf if kept == 1 else -span / math.log(kept)


def hold_error(elapsed, drift_rate, decay, step):
    """Worst move of a reading (mV on the FG) elapsed seconds after a step of step mV.

    The drift moves both signs alike and the decay shrinks the step, so for one sign the two add.
    A negative decay time is a step that grows, and an infinite one no decay at all."""
    decayed = 0.0 if math.isinf(decay) else abs(1 - math.exp(-elapsed / decay))
    return abs(drift_rate) * elapsed + abs(step) * decayed


def valid_time(drift_rate, decay, limit_mv, step_mv):
    """Time after the release at which a reading of a step made just after the baseline has moved by limit_mv.

    Infinite when it stays within limit_mv for LONGEST_HOLD seconds."""
    if limit_mv <= 0 or step_mv <= 0:
        raise measure.MeasureError(f"limit {limit_mv} mV and step {step_mv} mV must both be positive")
    if decay == 0 or math.isnan(decay) or math.isnan(drift_rate):
        raise measure.MeasureError(f"no hold time from a drift of {drift_rate} mV/s and a decay of {decay} s")
    if hold_error(LONGEST_HOLD, drift_rate, decay, step_mv) < limit_mv:
        return math.inf
    low, high = 0.0, LONGEST_HOLD
    while high - low > 1e-9:
        middle = (low + high) / 2
        low, high = (middle, high) if hold_error(middle, drift_rate, decay, step_mv) < limit_mv else (low, middle)
    return baseline_middle() + (low + high) / 2


def corner_budget(corner, noise, sense, hold, spread):
    """Every term of one reading's error at a corner, in pH."""
    kelvin = corner_kelvin(corner)
    sensitivity = sense["sens_mv_per_ph"]
    if sensitivity <= 0:
        raise measure.MeasureError(f"sensitivity {sensitivity} mV/pH is not positive")
    fg_per_ph = fg_mv_per_ph(sense["coupling"], kelvin)

    random = {name.replace("_mv", "_ph"): noise[name] / sensitivity for name in NOISE_TERMS}
    reading = measure.quadrature(random.values())

    drift_rate = hold["drift_mv_per_ms"] * 1e3
    decay = decay_time(hold["signal_kept"], hold["span_ms"] * 1e-3)
    valid = valid_time(drift_rate, decay, reading * fg_per_ph, HOLD_STEP_PH * fg_per_ph)

    # the sense bench prints cfg_ff in farads
    c_fg = fg_capacitance(sense["cfg_ff"], sense["coupling"])
    offsets = {
        "fg_reset_ktc": 1e3 * measure.kt_over_c(c_fg, kelvin) / fg_per_ph,
        "fg_reset_step": abs(sense["fg_release_mv"]) / fg_per_ph,
        "charge_per_ph_fc": fg_per_ph * 1e-3 * c_fg * 1e15,
    }
    return {
        "corner": corner,
        "sensitivity_mv_per_ph": sensitivity,
        "fg_mv_per_ph": fg_per_ph,
        **random,
        "reading_ph_rms": reading,
        "gain_spread_per_ph": spread,
        "drift_mv_per_ms": drift_rate * 1e-3,
        "drift_ph_per_ms": drift_ph(drift_rate, 1e-3, fg_per_ph),
        "decay_ms": decay * 1e3,
        "valid_reading_us": valid * 1e6,
        "c_fg_ff": c_fg * 1e15,
        **offsets,
    }


def read_spread(values_csv):
    """sigma/mean of the sensitivity from a mismatch run's spec/values.csv."""
    with open(values_csv, newline="") as table:
        for row in csv.DictReader(table):
            if row.get("row") == "sensitivity_spread":
                try:
                    value = float(row["value"])
                except (TypeError, ValueError):
                    raise measure.MeasureError(f"{values_csv}: sensitivity_spread is not a number")
                if not 0 < value < 1:
                    raise measure.MeasureError(f"{values_csv}: sensitivity_spread {value} is out of range")
                return value, row["where"]
    raise measure.MeasureError(f"{values_csv}: no sensitivity_spread row")


def bench_figures(bench, corner, out, names):
    """Runs one bench at one corner with signoff sim and reads the figures from its run log."""
    text = measure.signoff_sim(ROOT, CONFIG, bench, corner, out / corner / bench, samples=0 if bench == "sense" else None)
    return measure.read_figures(text, names)


def write_csv(path, rows, command, spread_where):
    columns = list(rows[0])
    with open(path, "w", newline="") as table:
        table.write(f"# generated by {command}; gain spread from the sense bench's {spread_where}\n")
        writer = csv.DictWriter(table, columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4g}" if isinstance(value, float) else value) for key, value in row.items()})


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--spread", type=Path, default=ROOT / "build/window_yield/spec/values.csv",
                        help="spec/values.csv of a mismatch run of the sense bench (make window-yield)")
    parser.add_argument("--out", type=Path, default=ROOT / "build/budget")
    parser.add_argument("--csv", type=Path, default=ROOT / "doc/budget.csv")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    arguments = parser.parse_args()

    spread, spread_where = read_spread(arguments.spread)
    rows = []
    for corner in arguments.corners:
        noise = bench_figures("noise", corner, arguments.out, list(NOISE_TERMS))
        sense = bench_figures("sense", corner, arguments.out, SENSE_FIGURES)
        hold = bench_figures("hold", corner, arguments.out, HOLD_FIGURES)
        row = corner_budget(corner, noise, sense, hold, spread)
        rows.append(row)
        for key, value in row.items():
            print(f"{corner} {key} = {value:.4g}" if isinstance(value, float) else f"{corner} {key} = {value}")
    write_csv(arguments.csv, rows, "make budget (model/budget.py)", spread_where)


if __name__ == "__main__":
    measure.run_main(main, "budget")
