"""Parameters of the column model from short block runs, then the model against the transistors on sensitivity."""
import concurrent.futures
import math
import os
import re
import subprocess
from pathlib import Path

import numpy

from beakion import logic_bench, measure
from beakion.noise_bench import BANK_RAMP, BIAS, Run, capacitance, deck_body

ROOT = Path(__file__).resolve().parent.parent
CYCLE = 5e-9
WINDOW = 304 * CYCLE
KELVIN_OFFSET = 273.15
BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19
PH_RESET = 7.0
PH_STEPS = (6.75, 7.0, 7.25)
NERNST = 0.046
# The electrolyte's design coupling, to which sense.sp sets its passivation. The model keeps it
# rather than the coupling that the transistor run prints, so that nothing in the model comes
# from the run it is judged against.
COUPLING = 0.308
RTL_SOURCES = logic_bench.RTL
MODEL_SOURCES = ["model/column_model.sv", *RTL_SOURCES, "model/model_run.sv"]
BANK_SOURCES = ["model/column_model.sv", *RTL_SOURCES, "model/bank_run.sv"]
BANK_LINE = re.compile(r"^bank column = (\d+) ph = (\S+) offset = \S+ code = (\d+)$")
BANK_COLUMNS = 64
MODEL_LINE = re.compile(r"^model ph = (\S+) n1 = (\S+) code = (\S+)$")

# comparator stimulus, differences at the follower inputs
SETTLE_EDGES = 4
SWEEP_START = -3e-3
SWEEP_STEP = 0.25e-3
SWEEP_EDGES = 25
DELAY_OVERDRIVE = 2e-3
DELAY_PATTERN = (-1, -1, 1, 1, -1, -1, 1, 1)
# a larger overdrive after the delay pattern, for the regeneration time
FAST_OVERDRIVE = 8e-3
FAST_PATTERN = (-1, -1, 1, 1)
LEVEL_EDGES = SETTLE_EDGES + SWEEP_EDGES + len(DELAY_PATTERN) + len(FAST_PATTERN)
CODE_LEVELS = (10, 128, 245)


def thermal_voltage(kelvin):
    return BOLTZMANN_OVER_CHARGE * kelvin


def slope_factor(fg_high, current_high, fg_low, current_low, kelvin):
    """Weak-inversion slope factor n from two floating-gate levels and their drain currents."""
    if current_high <= 0 or current_low <= 0:
        raise measure.MeasureError(f"pixel currents {current_high} and {current_low} A are not both positive")
    step, ratio = fg_high - fg_low, math.log(current_high / current_low)
    if step <= 0 or ratio <= 0:
        raise measure.MeasureError(f"pixel current does not rise with its gate: {step} V gives ln ratio {ratio}")
    return step / (thermal_voltage(kelvin) * ratio)


def line_fit(inputs, outputs):
    """Gain and offset of outputs = gain * inputs - offset, by least squares."""
    inputs, outputs = numpy.asarray(inputs, float), numpy.asarray(outputs, float)
    if len(inputs) != len(outputs) or len(inputs) < 2 or numpy.ptp(inputs) <= 0:
        raise measure.MeasureError("a line needs two or more distinct points")
    gain, intercept = numpy.polyfit(inputs, outputs, 1)
    return float(gain), float(-intercept)


def chord_sensitivity(n1_by_ph, low=6.75, high=7.25):
    """Sensitivity at N1 in mV/pH, the chord from low to high pH."""
    try:
        return (n1_by_ph[high] - n1_by_ph[low]) / (high - low) * 1e3
    except KeyError as missing:
        raise measure.MeasureError(f"no N1 at pH {missing}")


def code_estimate(n1, ramp_start, ramp_slope):
    """Fractional code of a held N1: clock periods until a ramp from ramp_start falling at ramp_slope reaches it.

    The sense bench reads its transistor codes the same way, from the ramp follower's level at the
    ramp's release and its step per code, so the two compare like with like."""
    if not ramp_slope > 0:
        raise measure.MeasureError(f"ramp slope {ramp_slope} V/s is not positive")
    return (ramp_start - n1) / (ramp_slope * CYCLE)


def code_errors(model, transistors):
    """Largest difference of the two steps and of the three codes, model against transistors, in codes.

    model and transistors map pH 6.75, 7.0 and 7.25 to a code; a step is the code of the lower pH
    less that of the next."""
    try:
        model_codes = [model[ph] for ph in PH_STEPS]
        transistor_codes = [transistors[ph] for ph in PH_STEPS]
    except KeyError as missing:
        raise measure.MeasureError(f"no code at pH {missing}")
    steps = lambda codes: [codes[0] - codes[1], codes[1] - codes[2]]
    step_error = max(abs(a - b) for a, b in zip(steps(model_codes), steps(transistor_codes)))
    code_error = max(abs(a - b) for a, b in zip(model_codes, transistor_codes))
    return float(step_error), float(code_error)


def sensitivity_error_pct(model, transistors):
    if not transistors > 0:
        raise measure.MeasureError(f"transistor sensitivity {transistors} mV/pH is not positive")
    return 100 * abs(model - transistors) / transistors


def read_model_output(text, phs):
    """N1 and code for each pH, from the runner's lines; every pH once, in order, and nothing garbled."""
    rows, lines = [], [line.strip() for line in text.splitlines() if line.strip().startswith("model")]
    for line in lines:
        match = MODEL_LINE.match(line)
        if not match:
            raise measure.MeasureError(f"garbled model line: {line!r}")
        try:
            ph, n1, code = float(match[1]), float(match[2]), int(match[3])
        except ValueError:
            raise measure.MeasureError(f"garbled model line: {line!r}")
        if not (math.isfinite(n1) and 0 <= code <= 255):
            raise measure.MeasureError(f"model figure out of range: {line!r}")
        rows.append((ph, n1, code))
    if len(rows) != len(phs) or any(abs(row[0] - ph) > 1e-6 for row, ph in zip(rows, phs)):
        raise measure.MeasureError(f"model printed pH {[row[0] for row in rows]}, expected {list(phs)}")
    return rows


def comparator_edges(time, clock, output, plus, minus, vdd):
    """Rising clock edges, with the input difference at each edge and the decision read 2.6 ns after it.

    Returns edge times, differences (plus - minus) and decisions (0 or 1)."""
    high = clock > vdd / 2
    rising = numpy.nonzero(~high[:-1] & high[1:])[0]
    if len(rising) < 2:
        raise measure.MeasureError("comparator clock has fewer than two edges")
    edges = time[rising] + (vdd / 2 - clock[rising]) / (clock[rising + 1] - clock[rising]) * (time[rising + 1] - time[rising])
    difference = numpy.interp(edges, time, plus - minus)
    decision = (numpy.interp(edges + 2.6e-9, time, output) > vdd / 2).astype(int)
    return edges, difference, decision


def first_rise_delay(time, output, edge, vdd, limit=5e-9):
    """Time from edge until output first rises through half the supply, within limit."""
    window = (time >= edge) & (time <= edge + limit)
    values, times = output[window], time[window]
    above = numpy.nonzero(values > vdd / 2)[0]
    if len(above) == 0 or above[0] == 0:
        raise measure.MeasureError(f"comparator output did not rise within {limit} s of the edge at {edge} s")
    k = above[0]
    return float(times[k - 1] + (vdd / 2 - values[k - 1]) / (values[k] - values[k - 1]) * (times[k] - times[k - 1]) - edge)


def decision_threshold(difference, decision):
    """The input difference at which a rising sweep turns the decision from 0 to 1.

    Taken halfway between the highest difference decided 0 and the lowest decided 1, because the
    differences at the edges are not evenly spaced once the comparator's kickback is on them."""
    difference, decision = numpy.asarray(difference, float), numpy.asarray(decision)
    if len(decision) < 2 or decision[0] != 0 or decision[-1] != 1:
        raise measure.MeasureError(f"comparator sweep does not run from 0 to 1: {decision.tolist()}")
    return float((difference[decision == 0].max() + difference[decision == 1].min()) / 2)


def regeneration_time(small, large):
    """Regeneration time constant from the mean delays of decisions at two overdrives.

    small and large are (overdrive, delay) pairs; a latch's delay grows by tau for every factor e
    that the overdrive falls, so tau = (delay_small - delay_large) / ln(overdrive_large / overdrive_small)."""
    (overdrive_small, delay_small), (overdrive_large, delay_large) = small, large
    if not 0 < overdrive_small < overdrive_large:
        raise measure.MeasureError(f"overdrives out of order or not positive: {overdrive_small} V, {overdrive_large} V")
    if overdrive_large / overdrive_small < 1.5:
        raise measure.MeasureError(f"overdrives {overdrive_small} V and {overdrive_large} V too close for a fit")
    tau = (delay_small - delay_large) / numpy.log(overdrive_large / overdrive_small)
    if not tau > 0:
        raise measure.MeasureError(f"decision at {overdrive_small} V is no slower than at {overdrive_large} V")
    return float(tau)


def line_at(time, level, edge, window, least=5):
    """Value at edge of the straight line fitted to level over edge + window[0] to edge + window[1]."""
    time, level = numpy.asarray(time, float), numpy.asarray(level, float)
    if time.shape != level.shape or time.ndim != 1 or not numpy.all(numpy.isfinite(time)) or numpy.any(numpy.diff(time) <= 0):
        raise measure.MeasureError("a waveform needs one finite, rising time per level")
    inside = (time >= edge + window[0]) & (time <= edge + window[1])
    if inside.sum() < least:
        raise measure.MeasureError(f"{inside.sum()} samples from {edge + window[0]:.4e} to {edge + window[1]:.4e} s")
    if not numpy.all(numpy.isfinite(level[inside])):
        raise measure.MeasureError(f"level not finite near {edge:.4e} s")
    slope, intercept = numpy.polyfit(time[inside] - edge, level[inside], 1)
    return float(intercept)


def edge_step(time, level, edge, before, after):
    """Jump of level at a switch edge: the line after it less the line before it, both taken at the edge.

    The pixel keeps discharging the node through the edge, so each side is a fitted line rather
    than a single sample."""
    return line_at(time, level, edge, after) - line_at(time, level, edge, before)


def close_step(time, n0, n1, edge, before, after, c0, c_hold):
    """Step of the joined N0 and N1 when S0 closes, against plain charge sharing of the levels at the edge."""
    if not (c0 > 0 and c_hold > 0):
        raise measure.MeasureError(f"capacitances {c0} F and {c_hold} F are not both positive")
    shared = (c0 * line_at(time, n0, edge, before) + c_hold * line_at(time, n1, edge, before)) / (c0 + c_hold)
    return line_at(time, n1, edge, after) - shared


# Block runs
# Each takes a Run under the corner's header and returns SI values.

def pixel_front(vdd):
    """Bias, pixel with replica and the integrator in precharge, with the pixel's current through Vcolumn.

    The deck using it drives rst_in."""
    return f"""Vdd vdd 0 {vdd}
Iref vdd iref 1u
Xbias iref vbn vcas vdd 0 bias
Xpixel col_pixel plate sel rst vcas vrst vdd 0 pixel_replica
Vcolumn col col_pixel 0
Xintegrator col n1 vcas pre_b smp_b hrst_b vdd 0 integrator
Xsignal n1 vs vbn vdd 0 follower
Vpre pre_in 0 0
Vhrst hrst_in 0 0
Vsmp smp_in 0 {vdd}
Vsel sel_in 0 {vdd}
Xbuf_pre pre_b pre_in vdd 0 sg13g2_buf_1
Xbuf_hrst hrst_b hrst_in vdd 0 sg13g2_buf_1
Xbuf_smp smp_b smp_in vdd 0 sg13g2_buf_1
Xbuf_sel sel sel_in vdd 0 sg13g2_buf_1
Xbuf_rst rst rst_in vdd 0 sg13g2_buf_1"""


def pixel_parameters(run, vdd, kelvin):
    """Reset current and slope factor of the pixel, reset through MN2 and read at pH 7.0, 6.75 and 7.25.

    The floating gate carries the electrolyte with its passivation set for the design coupling, so
    the release step of MN2 lands on the same capacitance as in the column."""
    front = pixel_front(vdd)

    # floating-gate capacitance with MN2 off, at the reset level
    floating_gate = run("pixel_cfg", f"""{front}
Vrst rst_in 0 0
Efg fg_level 0 vrst 0 1
Vfg plate fg_level dc 0 ac 1
.control
set num_threads=1
ac lin 1 1e6 1e6
let capacitance = abs(imag(i(vfg))) / (2 * pi * 1e6)
echo "capacitance = $&capacitance"
.endc""", ["capacitance"])["capacitance"]
    passivation = floating_gate * COUPLING / (1 - COUPLING)

    # reset, release at 300 ns, then pH 7.0, 6.75 and 7.25
    figures = run("pixel", f"""{front}
.include "{ROOT / 'benches/electrolyte.inc'}"
Xelectrolyte plate ph cal electrolyte cpass={passivation}
Vcal cal 0 0
Vph ph 0 PWL(0 7.0 700n 7.0 701n 6.75 1000n 6.75 1001n 7.25 1300n 7.25)
Vrst rst_in 0 PWL(0 {vdd} 300n {vdd} 300.1n 0)
.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vcolumn) v(plate) v(col) v(vrst)
tran 0.5n 1300n
meas tran fg_reset find v(plate) at=290n
meas tran current_700 avg i(vcolumn) from=550n to=700n
meas tran fg_700 avg v(plate) from=550n to=700n
meas tran current_675 avg i(vcolumn) from=850n to=1000n
meas tran fg_675 avg v(plate) from=850n to=1000n
meas tran current_725 avg i(vcolumn) from=1150n to=1300n
meas tran fg_725 avg v(plate) from=1150n to=1300n
meas tran col_700 avg v(col) from=550n to=700n
meas tran vrst_700 avg v(vrst) from=550n to=700n
.endc""", ["fg_reset", "current_700", "fg_700", "current_675", "fg_675", "current_725", "fg_725", "col_700", "vrst_700"])
    return {
        "i_reset": figures["current_700"],
        "slope_n": slope_factor(figures["fg_675"], figures["current_675"], figures["fg_725"], figures["current_725"], kelvin),
        "c_fg": floating_gate,
        "fg_release": figures["fg_700"] - figures["fg_reset"],
        "passivation": passivation,
        "col": figures["col_700"],
        "vrst": figures["vrst_700"],
    }


def drain_parameters(run, vdd, passivation, levels=(0.0, -0.2, -0.4)):
    """Relative change of the pixel current per volt of N0 below VDD, at pH 7.0 after a reset.

    N0 is driven through S0 from a source on N1, with P0 and P1 off, so MC's drain takes each level
    in turn; MC's finite output resistance moves COL, and with it the ISFET's drain."""
    dwell = 200e-9
    front = (pixel_front(vdd).replace("Vpre pre_in 0 0", f"Vpre pre_in 0 {vdd}")
             .replace("Vhrst hrst_in 0 0", f"Vhrst hrst_in 0 {vdd}").replace(f"Vsmp smp_in 0 {vdd}", "Vsmp smp_in 0 0"))
    points = " ".join(f"{400e-9 + k * dwell + (0.1e-9 if k else 0):.4e} {vdd + level:.4f} {400e-9 + (k + 1) * dwell:.4e} {vdd + level:.4f}"
                      for k, level in enumerate(levels))
    measures = "\n".join(f"meas tran current_{k} avg i(vcolumn) from={400e-9 + (k + 0.5) * dwell:.4e} to={400e-9 + (k + 1) * dwell:.4e}"
                         for k in range(len(levels)))
    figures = run("pixel_drain", f"""{front}
.include "{ROOT / 'benches/electrolyte.inc'}"
Xelectrolyte plate ph cal electrolyte cpass={passivation}
Vcal cal 0 0
Vph ph 0 7.0
Vn1 n1 0 PWL(0 {vdd} {points})
Vrst rst_in 0 PWL(0 {vdd} 300n {vdd} 300.1n 0)
.options method=gear reltol=1e-4
.control
set num_threads=1
option gmin=1e-16
save i(vcolumn)
tran 0.5n {400e-9 + len(levels) * dwell:.4e}
{measures}
.endc""", [f"current_{k}" for k in range(len(levels))])
    currents = [figures[f"current_{k}"] for k in range(len(levels))]
    return {"drain_slope": drain_slope(levels, currents)}


def drain_slope(levels, currents):
    """Slope of current / current at the first level against the level, per volt."""
    currents = numpy.asarray(currents, float)
    if len(currents) != len(levels) or not numpy.all(currents > 0):
        raise measure.MeasureError(f"pixel currents {currents.tolist()} are not all positive")
    gain, _ = line_fit(levels, currents / currents[0])
    return gain


def fg_leak_parameters(run, vdd, fg_release, spread=10e-3):
    """Net current into the floating gate at its released level and its conductance back towards VRST.

    FG is forced at the released level and spread either side of it, with MN2 off and COL at its
    working level, and the current into FG is read on each flat part. The line through the three
    gives the current at the released level and the conductance as minus its slope."""
    offsets = (fg_release - spread, fg_release, fg_release + spread)
    # The pixel's source floor and the replica's level shift settle for some 10 us after each
    # step, and their coupling into FG reads as a current of a few pA, so each level is held for
    # 30 us and read over its last third.
    dwell = 30e-6
    levels = staircase(offsets, 0, dwell)
    measures = "\n".join(f"meas tran current_{k} avg i(vfg) from={(k + 2 / 3) * dwell:.4e} to={(k + 1) * dwell:.4e}"
                         for k in range(len(offsets)))
    # The leak is tens of aA to a few hundred fA, so gmin sits far below it. An abstol as low
    # stopped the run with a time step too small on the forcing source's branch.
    figures = run("fg_leak", f"""{pixel_front(vdd)}
Vrst rst_in 0 0
Efg fg_level 0 vrst 0 1
Vfg plate fg_level PWL({levels})
.options method=gear reltol=1e-5 gmin=1e-20 vntol=1e-9
.control
set num_threads=1
save i(vfg)
tran 10n {len(offsets) * dwell:.4e}
{measures}
.endc""", [f"current_{k}" for k in range(len(offsets))])
    currents = [figures[f"current_{k}"] for k in range(len(offsets))]
    slope, _ = line_fit(offsets, currents)
    return {"fg_current": currents[1], "fg_conductance": -slope}


def integration_capacitance(run, vdd, column_level, level):
    """C0 and C_hold with their switches, wiring and follower input, from AC runs at N1 = level."""
    node = f"""Vcol col 0 {column_level}
Vpre_in pre_in 0 {vdd}
Vhrst_in hrst_in 0 {vdd}
Xbuf_pre pre_b pre_in vdd 0 sg13g2_buf_1
Xbuf_hrst hrst_b hrst_in vdd 0 sg13g2_buf_1
Xbuf_smp smp_b smp_in vdd 0 sg13g2_buf_1
Vn1 n1 0 dc {level} ac 1
Xintegrator col n1 vcas pre_b smp_b hrst_b vdd 0 integrator
Xsignal n1 vs vbn vdd 0 follower
Cwire_vs vs 0 5f"""
    total = capacitance(run, "c_integration", node + "\nVsmp_in smp_in 0 0", "vn1", vdd)
    hold = capacitance(run, "c_hold", node + f"\nVsmp_in smp_in 0 {vdd}", "vn1", vdd)
    if not 0 < hold < total:
        raise measure.MeasureError(f"hold capacitance {hold} F against {total} F in all")
    return {"c0": total - hold, "c_hold": hold}


def follower_parameters(run, vdd, low, high, steps=12):
    """Gain and offset of the signal follower over low to high volts at its input, loaded by the comparator."""
    levels = numpy.linspace(low, high, steps)
    dwell = 80e-9
    measures = "\n".join(f"meas tran in_{k} avg v(n1) from={(k + 1) * dwell - 20e-9:.4e} to={(k + 1) * dwell:.4e}\n"
                         f"meas tran out_{k} avg v(vs) from={(k + 1) * dwell - 20e-9:.4e} to={(k + 1) * dwell:.4e}"
                         for k in range(steps))
    figures = run("follower", f"""{BIAS.format(vdd=vdd)}
Vlevel source 0 PWL({staircase(levels, 0, dwell)})
XRsource source n1 0 rhigh w=0.5u l=12.1u
Xsignal n1 vs vbn vdd 0 follower
Cwire_vs vs 0 5f
Vother vr 0 {(low + high) / 2 - 0.3:.4f}
Vclock_in clock_in 0 0
Xbuf_clock clock clock_in vdd 0 sg13g2_buf_1
Xcomparator vs vr clock out vdd 0 comparator
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(n1) v(vs)
tran 0.5n {steps * dwell:.4e}
{measures}
.endc""", [f"{side}_{k}" for k in range(steps) for side in ("in", "out")])
    gain, offset = line_fit([figures[f"in_{k}"] for k in range(steps)], [figures[f"out_{k}"] for k in range(steps)])
    return {"follower_gain": gain, "follower_offset": offset}


def ramp_parameters(run, vdd):
    """Start and falling slope of the ramp node over 256 counts, with its follower and comparator input as load."""
    release = 137.5e-9
    figures = run("ramp", f"""{BIAS.format(vdd=vdd)}
Vrrst rrst_in 0 PWL(0 0 100n 0 100.08n {vdd})
Vren ren_in 0 PWL(0 0 {release * 1e9}n 0 {release * 1e9 + 0.08}n {vdd})
Xbuf_rrst rrst_b rrst_in vdd 0 sg13g2_buf_1
Xbuf_ren ramp_en ren_in vdd 0 sg13g2_buf_1
{BANK_RAMP}
Xramp vramp rrst_b ramp_en vbn vdd 0 bank_ramp
Xramp_follower vramp vr vbn vdd 0 follower
Cwire_vr vr 0 5f
Vsignal vs 0 {vdd / 2}
Vclock_in clock_in 0 0
Xbuf_clock clock clock_in vdd 0 sg13g2_buf_1
Xcomparator vs vr clock out vdd 0 comparator
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vramp) v(ramp_en)
tran 0.5n {release + 258 * CYCLE:.4e} 0 0.5n
meas tran t_start when v(ramp_en)={vdd / 2} rise=1
linearize v(vramp)
wrdata ramp.txt v(vramp)
.endc""", ["t_start"])
    table = measure.read_table(run.folder / "ramp.txt", 2)
    counts = numpy.arange(257)
    samples = numpy.interp(figures["t_start"] + counts * CYCLE, table[:, 0], table[:, 1])
    slope, start = numpy.polyfit(counts * CYCLE, samples, 1)
    if slope >= 0:
        raise measure.MeasureError(f"ramp does not fall: {slope} V/s")
    return {"ramp_start": float(start), "ramp_slope": float(-slope), "ramp_start_node": float(samples[0])}


def switch_steps(run, vdd, c0, c_hold):
    """Steps that P0, P1 and S0 put on N0 and N1 at their edges, over two frames at the column's timing.

    The pixel is held in reset, so it sinks its reset current all through the run and N0 and N1
    pass each edge at the levels they have at pH 7.0. P0 is taken in the second frame, because in
    the first N0 starts from the ground and COL is still recovering when P0 opens."""
    figures = run("switch_steps", f"""Vdd vdd 0 {vdd}
Iref vdd iref 1u
Xbias iref vbn vcas vdd 0 bias
Xpixel col plate sel rst vcas vrst vdd 0 pixel_replica
Xintegrator col n1 vcas pre_b smp_b hrst_b vdd 0 integrator
Xsignal n1 vs vbn vdd 0 follower
Cwire_vs vs 0 5f
Vpre pre_in 0 PULSE({vdd} 0 40n 100p 100p 40n 1600n)
Vhrst hrst_in 0 PULSE({vdd} 0 1320n 100p 100p 40n 1600n)
Vsmp smp_in 0 PULSE({vdd} 0 1400n 100p 100p 200n 1600n)
Vrst rst_in 0 {vdd}
Vsel sel_in 0 {vdd}
Xbuf_pre pre_b pre_in vdd 0 sg13g2_buf_1
Xbuf_hrst hrst_b hrst_in vdd 0 sg13g2_buf_1
Xbuf_smp smp_b smp_in vdd 0 sg13g2_buf_1
Xbuf_rst rst rst_in vdd 0 sg13g2_buf_1
Xbuf_sel sel sel_in vdd 0 sg13g2_buf_1
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(xintegrator.n0) v(n1) v(pre_b) v(hrst_b) v(smp_b)
tran 0.1n 1760n 0 0.5n
meas tran t_p0 when v(pre_b)={vdd / 2} rise=2
meas tran t_p1 when v(hrst_b)={vdd / 2} rise=1
meas tran t_close when v(smp_b)={vdd / 2} fall=1
meas tran t_open when v(smp_b)={vdd / 2} rise=1
linearize v(xintegrator.n0) v(n1)
wrdata switch_steps.txt v(xintegrator.n0) v(n1)
.endc""", ["t_p0", "t_p1", "t_close", "t_open"])
    table = measure.read_table(run.folder / "switch_steps.txt", 4)
    time, n0, n1 = table[:, 0], table[:, 1], table[:, 3]
    # The model holds N0 and N1 at VDD while P0 and P1 are on, so their steps are taken from VDD
    # and include the drop across P0 carrying the pixel current.
    # S0 shares through its on-resistance for some 20 ns, so the joined line starts 40 ns on.
    return {
        "p0_step": line_at(time, n0, figures["t_p0"], (5e-9, 60e-9)) - vdd,
        "p1_step": line_at(time, n1, figures["t_p1"], (5e-9, 35e-9)) - vdd,
        "s0_close_step": close_step(time, n0, n1, figures["t_close"], (-35e-9, -3e-9), (40e-9, 180e-9), c0, c_hold),
        "s0_open_step": edge_step(time, n1, figures["t_open"], (-100e-9, -3e-9), (5e-9, 35e-9)),
    }


def staircase(values, start, dwell, edge=0.05e-9):
    """PWL points holding each value for dwell seconds, the first from time zero, the next from start + dwell."""
    points = [f"0 {values[0]:.6f}"]
    for k, value in enumerate(values):
        if k:
            points.append(f"{start + k * dwell + edge:.6e} {value:.6f}")
        points.append(f"{start + (k + 1) * dwell:.6e} {value:.6f}")
    return " ".join(points)


def comparator_stimulus(levels, first_edge):
    """PWL of the follower-input level and of half the difference, edge by edge for every level.

    At each level the difference settles at -3 mV, rises steadily by 0.25 mV an edge through zero,
    then takes -2, -2, +2, +2, -2, -2, +2, +2 mV for the delay. Steps come 0.5 ns after an edge."""
    level_points, half_points = [f"0 {levels[0]:.6f}"], [f"0 {SWEEP_START / 2:.6f}"]
    for index, level in enumerate(levels):
        base = first_edge + index * LEVEL_EDGES * CYCLE
        if index:
            level_points += [f"{base - CYCLE + 0.5e-9:.6e} {levels[index - 1]:.6f}", f"{base - CYCLE + 0.55e-9:.6e} {level:.6f}"]
            half_points += [f"{base - CYCLE + 0.5e-9:.6e} {FAST_PATTERN[-1] * FAST_OVERDRIVE / 2:.6f}",
                            f"{base - CYCLE + 0.55e-9:.6e} {SWEEP_START / 2:.6f}"]
        sweep_first, sweep_last = base + SETTLE_EDGES * CYCLE, base + (SETTLE_EDGES + SWEEP_EDGES - 1) * CYCLE
        half_points += [f"{sweep_first:.6e} {SWEEP_START / 2:.6f}",
                        f"{sweep_last:.6e} {(SWEEP_START + SWEEP_STEP * (SWEEP_EDGES - 1)) / 2:.6f}"]
        previous = (SWEEP_START + SWEEP_STEP * (SWEEP_EDGES - 1)) / 2
        pattern = [sign * DELAY_OVERDRIVE for sign in DELAY_PATTERN] + [sign * FAST_OVERDRIVE for sign in FAST_PATTERN]
        for k, difference in enumerate(pattern):
            change = sweep_last + k * CYCLE + 0.5e-9
            half_points += [f"{change:.6e} {previous:.6f}", f"{change + 0.05e-9:.6e} {difference / 2:.6f}"]
            previous = difference / 2
    return " ".join(level_points), " ".join(half_points)


def comparator_parameters(run, vdd, levels):
    """Offset and decision delay of the comparator at each follower-input level, through both followers.

    The offset is returned as the model takes it: the ramp side may stand that far above the
    signal side when the comparator turns to "ramp below signal". The delay is the mean over the
    edges that turn the decision to 1, and their overdrive at the comparator is returned with it."""
    first_edge = 20e-9
    level_points, half_points = comparator_stimulus(levels, first_edge)
    stop = first_edge + len(levels) * LEVEL_EDGES * CYCLE
    run("comparator", f"""{BIAS.format(vdd=vdd)}
Vlevel level 0 PWL({level_points})
Vhalf half 0 PWL({half_points})
Esignal signal_source level half 0 1
Eramp ramp_source level half 0 -1
XRsignal signal_source n1 0 rhigh w=0.5u l=12.1u
XRramp ramp_source vramp 0 rhigh w=0.5u l=12.1u
XCsignal n1 0 cap_cmim w=4.6u l=4.6u
XCramp vramp 0 cap_cmim w=4.6u l=4.6u
Xsignal n1 vs vbn vdd 0 follower
Xramp_follower vramp vr vbn vdd 0 follower
Cwire_vs vs 0 5f
Cwire_vr vr 0 5f
Vclock_in clock_in 0 PULSE(0 {vdd} {first_edge - 0.1e-9:.4e} 70p 70p 2.43n 5n)
Xbuf_clock clock clock_in vdd 0 sg13g2_buf_1
Cwire_clock clock 0 5f
Xcomparator vs vr clock out vdd 0 comparator
Vlogic vlogic 0 {vdd}
Xflop q_unused vlogic out vlogic vlogic 0 sg13g2_dfrbpq_1
Cwire_out out 0 3f
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(clock) v(out) v(vs) v(vr)
tran 50p {stop:.5e}
linearize v(clock) v(out) v(vs) v(vr)
wrdata comparator.txt v(clock) v(out) v(vs) v(vr)
.endc""", [])
    table = measure.read_table(run.folder / "comparator.txt", 8)
    time, clock, output, plus, minus = table[:, 0], table[:, 1], table[:, 3], table[:, 5], table[:, 7]
    edges, difference, decision = comparator_edges(time, clock, output, plus, minus, vdd)
    if len(edges) < len(levels) * LEVEL_EDGES:
        raise measure.MeasureError(f"comparator run has {len(edges)} clock edges, expected {len(levels) * LEVEL_EDGES}")
    offsets, delays, inputs, overdrives, taus = [], [], [], [], []
    for index, level in enumerate(levels):
        sweep = slice(index * LEVEL_EDGES + SETTLE_EDGES, index * LEVEL_EDGES + SETTLE_EDGES + SWEEP_EDGES)
        offsets.append(-decision_threshold(difference[sweep], decision[sweep]))
        tail = sweep.stop
        block = range(tail, tail + len(DELAY_PATTERN))
        # The first edge of each hold may see the followers still settling, so only the second must be right.
        if any(decision[k] != int(DELAY_PATTERN[k - tail] > 0) for k in block if (k - tail) % 2):
            raise measure.MeasureError(f"comparator misses a 2 mV decision at {level:.3f} V: {decision[block.start:block.stop].tolist()}")
        rising = [k for k in block if decision[k - 1] == 0 and decision[k] == 1]
        if not rising:
            raise measure.MeasureError(f"comparator never turns to 1 in the delay edges at {level:.3f} V")
        delays.append(numpy.mean([first_rise_delay(time, output, edges[k], vdd) for k in rising]))
        overdrives += [difference[k] + offsets[-1] for k in rising]
        fast = range(block.stop, block.stop + len(FAST_PATTERN))
        if any(decision[k] != int(FAST_PATTERN[k - fast.start] > 0) for k in fast if (k - fast.start) % 2):
            raise measure.MeasureError(f"comparator misses an 8 mV decision at {level:.3f} V: {decision[fast.start:fast.stop].tolist()}")
        fast_rising = [k for k in fast if decision[k - 1] == 0 and decision[k] == 1]
        if not fast_rising:
            raise measure.MeasureError(f"comparator never turns to 1 in the fast edges at {level:.3f} V")
        small = (numpy.mean([difference[k] + offsets[-1] for k in rising]), delays[-1])
        large = (numpy.mean([difference[k] + offsets[-1] for k in fast_rising]),
                 numpy.mean([first_rise_delay(time, output, edges[k], vdd) for k in fast_rising]))
        taus.append(regeneration_time(small, large))
        inputs.append(float(numpy.mean((plus + minus)[(time >= edges[tail]) & (time <= edges[block.stop - 1])]) / 2))
    delay_slope, _ = numpy.polyfit(inputs, delays, 1)
    return {
        "cmp_offset": float(numpy.mean(offsets)),
        "cmp_offsets": offsets,
        "cmp_delay": float(numpy.mean(delays)),
        "cmp_level": float(numpy.mean(inputs)),
        "cmp_delay_slope": float(delay_slope),
        "cmp_inputs": inputs,
        "cmp_overdrive": float(numpy.mean(overdrives)),
        "cmp_tau": float(numpy.mean(taus)),
    }


def extract(run, vdd, temp_c):
    """Every model parameter at the corner of run's header, as a dict for model_parameters."""
    kelvin = temp_c + KELVIN_OFFSET
    pixel = pixel_parameters(run, vdd, kelvin)
    leak = fg_leak_parameters(run, vdd, pixel["fg_release"])
    leak["c_fg_total"] = pixel["c_fg"] / (1 - COUPLING)
    drain = drain_parameters(run, vdd, pixel["passivation"])
    ramp = ramp_parameters(run, vdd)
    # Probed halfway down the swing at pH 7.0, estimated with about 100 fF on the node, because
    # the junctions on N0 and N1 make the capacitance depend a little on the level.
    integration = integration_capacitance(run, vdd, pixel["col"], vdd - pixel["i_reset"] * WINDOW / 100e-15 / 2)
    steps = switch_steps(run, vdd, integration["c0"], integration["c_hold"])
    low_input = ramp["ramp_start"] - ramp["ramp_slope"] * 256 * CYCLE
    follower = follower_parameters(run, vdd, low_input - 0.05, vdd)
    levels = [ramp["ramp_start"] - ramp["ramp_slope"] * code * CYCLE for code in CODE_LEVELS]
    comparator = comparator_parameters(run, vdd, levels)
    return {"vdd": vdd, "temp_c": temp_c, **pixel, **leak, **drain, **integration, **steps, **ramp, **follower,
            **comparator}


def model_parameters(figures):
    """The runner's -P values from extracted parameters."""
    return {
        "VDD": figures["vdd"], "TEMP_C": figures["temp_c"], "PH_RESET": PH_RESET, "COUPLING": COUPLING,
        "NERNST": NERNST, "I_RESET": figures["i_reset"], "SLOPE_N": figures["slope_n"],
        "DRAIN_SLOPE": figures["drain_slope"], "C0": figures["c0"],
        "C_HOLD": figures["c_hold"], "FOLLOWER_GAIN": figures["follower_gain"],
        "FOLLOWER_OFFSET": figures["follower_offset"], "RAMP_START": figures["ramp_start"],
        "RAMP_SLOPE": figures["ramp_slope"], "CMP_OFFSET": figures["cmp_offset"], "CMP_DELAY": figures["cmp_delay"],
        "CMP_LEVEL": figures["cmp_level"], "CMP_DELAY_SLOPE": figures["cmp_delay_slope"],
        "CMP_TAU": figures["cmp_tau"], "CMP_OVERDRIVE": figures["cmp_overdrive"], "CLK_PERIOD": CYCLE,
        "P0_STEP": figures["p0_step"], "P1_STEP": figures["p1_step"], "S0_CLOSE_STEP": figures["s0_close_step"],
        "S0_OPEN_STEP": figures["s0_open_step"], "FG_CURRENT": figures["fg_current"],
        "FG_CONDUCTANCE": figures["fg_conductance"], "C_FG": figures["c_fg_total"],
    }


def simulate(top, sources, parameters, folder, arguments=(), timeout=600):
    """Compile top from sources with parameters in folder and run it; returns what it printed."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-I", str(ROOT / "model"), "-s", top, "-o", str(folder / "run.vvp")]
    command += [f"-P{top}.{name}={value:.9g}" for name, value in parameters.items()]
    command += [str(ROOT / source) for source in sources]
    steps = [command, ["vvp", "-n", str(folder / "run.vvp"), *arguments]]
    for step, name in zip(steps, ("compile", "run")):
        done = subprocess.run(step, cwd=folder, capture_output=True, text=True, timeout=timeout)
        (folder / f"model_{name}.log").write_text(" ".join(step) + "\n" + done.stdout + done.stderr)
        if done.returncode != 0 or re.search(r"(?i)\berror\b|\bfatal\b", done.stdout + done.stderr):
            raise measure.MeasureError(f"model {name} failed; see {folder / f'model_{name}.log'}")
    return done.stdout


def run_model(parameters, phs, folder, timeout=600):
    """Compile the runner with parameters and convert phs; returns (pH, N1, code) rows."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ph.txt").write_text("".join(f"{ph:.4f}\n" for ph in phs))
    text = simulate("model_run", MODEL_SOURCES, parameters, folder, [f"+ph_file={folder / 'ph.txt'}"], timeout)
    return read_model_output(text, phs)


def read_bank_output(text, columns):
    """Codes of every column of the bank model at pH 6.75, 7.0 and 7.25, as a list of dicts by column."""
    codes = [{} for _ in range(columns)]
    for line in text.splitlines():
        if not line.startswith("bank column"):
            continue
        match = BANK_LINE.fullmatch(line.strip())
        if not match:
            raise measure.MeasureError(f"garbled bank model line: {line!r}")
        column, ph, code = int(match.group(1)), round(float(match.group(2)), 2), int(match.group(3))
        if not 0 <= column < columns or ph not in PH_STEPS or ph in codes[column] or not 0 <= code <= 255:
            raise measure.MeasureError(f"unexpected bank model line: {line!r}")
        codes[column][ph] = code
    missing = [column for column, found in enumerate(codes) if len(found) != len(PH_STEPS)]
    if missing:
        raise measure.MeasureError(f"bank model gave no code at some pH for columns {missing}")
    return codes


def bank_summary(codes):
    """Share of columns whose three codes stay in the window with steps of 15, the spread of the
    pH 7.0 code and the smallest step of any column."""
    if not codes:
        raise measure.MeasureError("no columns")
    steps = [min(column[6.75] - column[7.0], column[7.0] - column[7.25]) for column in codes]
    inside = [column[6.75] <= 245 and column[7.25] >= 10 and step >= 15 for column, step in zip(codes, steps)]
    return {"bank_window_share": sum(inside) / len(codes),
            "bank_code_700_sigma": float(numpy.std([column[7.0] for column in codes], ddof=1)) if len(codes) > 1 else 0.0,
            "bank_step_min": float(min(steps))}


def run_bank(parameters, folder, columns=BANK_COLUMNS, timeout=600):
    """The bank model with its columns' mismatch draws; returns its summary."""
    text = simulate("bank_run", BANK_SOURCES, {**parameters, "N": columns}, folder, (), timeout)
    return bank_summary(read_bank_output(text, columns))


PRINTED = [
    ("i_reset_na", "i_reset", 1e9), ("slope_n", "slope_n", 1), ("drain_slope_per_v", "drain_slope", 1), ("c_int_ff", None, 1e15), ("c0_ff", "c0", 1e15),
    ("c_hold_ff", "c_hold", 1e15), ("c_fg_ff", "c_fg", 1e15), ("fg_release_mv", "fg_release", 1e3),
    ("follower_gain", "follower_gain", 1), ("follower_offset_mv", "follower_offset", 1e3),
    ("ramp_start_v", "ramp_start", 1), ("ramp_node_start_v", "ramp_start_node", 1),
    ("ramp_slope_v_per_us", "ramp_slope", 1e-6), ("cmp_offset_mv", "cmp_offset", 1e3),
    ("cmp_delay_ns", "cmp_delay", 1e9), ("cmp_overdrive_mv", "cmp_overdrive", 1e3), ("cmp_level_v", "cmp_level", 1),
    ("cmp_delay_slope_ns_per_v", "cmp_delay_slope", 1e9), ("cmp_tau_ps", "cmp_tau", 1e12), ("p0_step_mv", "p0_step", 1e3),
    ("p1_step_mv", "p1_step", 1e3), ("s0_close_step_mv", "s0_close_step", 1e3), ("s0_open_step_mv", "s0_open_step", 1e3),
    ("fg_current_fa", "fg_current", 1e15), ("fg_conductance_ps", "fg_conductance", 1e12),
    ("c_fg_total_ff", "c_fg_total", 1e15),
]


def pedestal(figures):
    """What the switch steps of one frame leave on N1, as the model adds them up."""
    c0, c_hold = figures["c0"], figures["c_hold"]
    return ((c0 * figures["p0_step"] + c_hold * figures["p1_step"]) / (c0 + c_hold)
            + figures["s0_close_step"] + figures["s0_open_step"])


def parameter_lines(figures):
    lines = []
    for name, key, scale in PRINTED:
        value = figures["c0"] + figures["c_hold"] if key is None else figures[key]
        lines.append(f"{name} = {value * scale:.7g}")
    lines += [f"cmp_offset_{code}_mv = {offset * 1e3:.4g}" for code, offset in zip(CODE_LEVELS, figures["cmp_offsets"])]
    lines.append(f"pedestal_mv = {pedestal(figures) * 1e3:.4g}")
    return lines


def figures_from_lines(text):
    """Extracted parameters back in SI from printed lines, as model_parameters wants them."""
    names = [name for name, _, _ in PRINTED] + ["vdd", "temp_c"]
    printed = measure.read_figures(text, names)
    figures = {key: printed[name] / scale for name, key, scale in PRINTED if key}
    figures.update(vdd=printed["vdd"], temp_c=printed["temp_c"])
    return figures


def main():
    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    stdcells = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    run = Run(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], stdcells, title="Beakion model bench")

    # the transistor run goes alongside the block runs, two simulations at once
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        sense_job = pool.submit(run, "sense", deck_body(ROOT / "benches/sense.sp"),
                                ["sens_mv_per_ph", "code_675", "code_700", "code_725", "coupling", "fg_release_mv"])
        figures = extract(run, vdd, temp_c)
        sense = sense_job.result()

    rows = run_model(model_parameters(figures), PH_STEPS, folder / "model")
    bank = run_bank(model_parameters(figures), folder / "bank")
    n1 = {ph: value for ph, value, _ in rows}
    model_sensitivity = chord_sensitivity(n1)
    print(f"sens_error_pct = {sensitivity_error_pct(model_sensitivity, sense['sens_mv_per_ph']):.4g}")
    print(f"model_sens_mv_per_ph = {model_sensitivity:.5g}")
    print(f"sense_sens_mv_per_ph = {sense['sens_mv_per_ph']:.5g}")
    estimates = {ph: code_estimate(value, figures["ramp_start_node"], figures["ramp_slope"]) for ph, value, _ in rows}
    step_error, code_error = code_errors(estimates, {ph: sense[f"code_{round(ph * 100)}"] for ph in PH_STEPS})
    print(f"step_error_codes = {step_error:.4g}")
    print(f"code_error_codes = {code_error:.4g}")
    for ph, value, code in rows:
        print(f"model_code_{round(ph * 100)} = {code}")
        print(f"model_code_estimate_{round(ph * 100)} = {estimates[ph]:.4g}")
        print(f"model_code_latency_{round(ph * 100)} = {code - estimates[ph]:.4g}")
        print(f"model_n1_{round(ph * 100)}_v = {value:.6f}")
    for name in ("code_675", "code_700", "code_725"):
        print(f"sense_{name} = {sense[name]:.4g}")
    print(f"sense_coupling = {sense['coupling']:.4g}")
    print(f"sense_fg_release_mv = {sense['fg_release_mv']:.4g}")
    for name, value in bank.items():
        print(f"{name} = {value:.4g}")
    print(f"vdd = {vdd}")
    print(f"temp_c = {temp_c}")
    print("\n".join(parameter_lines(figures)))


if __name__ == "__main__":
    measure.run_main(main, "model bench", also=(KeyError, ValueError))
