"""Power of one bank column: its own slice plus a 64th of the bank's shared part."""
import concurrent.futures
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


def deck(header, netlist, stdcells, root=ROOT):
    """The power deck: the column slice and the bank's shared part, each group on a supply of its own."""
    column = split_rails((root / "circuits/bank_column.spice").read_text())
    others = " ".join(["iout_others"] * (COLUMNS - 1))
    bus_far = " ".join(f"bus_far{bit}" for bit in reversed(range(8)))
    code = " ".join(f"code{bit}" for bit in reversed(range(8)))
    bus_logic = " ".join(f"bus_logic{bit}" for bit in range(8))
    bus_near = " ".join(f"bus_near{bit}" for bit in range(8))
    bus_lines = "\n".join(f"Xbus_line{bit} bus_near{bit} bus_far{bit} 0 bus_line" for bit in range(8))
    bus_digital = " ".join(f"d_bus{bit}" for bit in reversed(range(8)))
    bus_analog = " ".join(f"bus_logic{bit}" for bit in reversed(range(8)))
    return f"""Beakion bank power: one column slice and the bank's shared part over one conversion
.include "{header}"
.include "{netlist}"
.include "{stdcells}"
.include "{root}/circuits/bank_drivers.spice"
.include "{root}/benches/bank_lines.inc"
.include "{root}/build/synth/column_capture.spice"
.include "{root}/benches/electrolyte.inc"
{column}

* Frame 0 integrates the sample at pH 7.0 that frame 1 converts; power is read over frame 1, so
* the comparator is clocked until its own crossing. No FG reset request: FG rests at VRST.
.param t0={T0} frame={FRAME} t_request=1
.param cpass=20f qtrap=0 t_trap=1
.include "{root}/benches/drivers.inc"

* supplies, one a group; the other columns' followers and bias cells have their own and are not
* counted, because each column's slice carries its own
Vcomparator vdd_comparator 0 {{vdd}}
Vcapture vdd_capture 0 {{vdd}}
Vfollowers vdd_followers 0 {{vdd}}
Vrest vdd_rest 0 {{vdd}}
Vdrivers vdd_drivers 0 {{vdd}}
Vramp vdd_ramp 0 {{vdd}}
Vbias vdd_bias 0 {{vdd}}
Vothers vdd_others 0 {{vdd}}
Iref vdd_bias iref 1u

* column slice at the far end of the lines
Xcolumn vdd_rest 0 vdd_comparator 0 iref_column sel plate vramp_far pre_far smp_far hrst_far rst_far
+ column_clk cmp vdd_followers bank_column_split
Xcapture rst_n clock_far ramp_en_far arm_far hrst_far {bus_far} cmp column_clk {code} vdd_capture 0 column_capture
Xelectrolyte plate ph cal electrolyte cpass={{cpass}} qtrap={{qtrap}} ttrap={{t_trap}}
Vph ph 0 7.0
Vcal cal 0 0

* reference, with the other columns' bias cells on its other 63 outputs as their reference diodes
Xbias_ref iref vbn_ramp {others}
+ iref_column vdd_bias 0 bias_ref
XMNothers iout_others iout_others 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u m={COLUMNS - 1}

* ramp, and its line with the other columns' ramp followers
Xramp vramp_near rrst_b ramp_en vbn_ramp vdd_ramp 0 ramp_gen
Xramp_line vramp_near vramp_far iout_others vdd_others 0 ramp_line

* drivers and lines
Xdrivers pre_logic smp_logic hrst_logic rst_logic clock_logic rrst_logic ramp_en_logic {bus_logic}
+ pre_near smp_near hrst_near rst_near clock_near rrst_b ramp_en {bus_near} vdd_drivers 0 bank_drivers
Xpre_line pre_near pre_far 0 pre_line
Xsmp_line smp_near smp_far 0 smp_line
Xhrst_line hrst_near hrst_far 0 hrst_line
Xrst_line rst_near rst_far 0 rst_line
Xclock_line clock_near clock_far 0 clock_line
{bus_lines}
* The capture's arm and ramp_en inputs have no driver in bank_drivers; each gets a buf_16 and a
* line loaded like a bus line, counted with the drivers.
Xarm_driver arm_near arm_logic vdd_drivers 0 sg13g2_buf_16
Xarm_line arm_near arm_far 0 bus_line
Xramp_en_driver ramp_en_near ramp_en_logic vdd_drivers 0 sg13g2_buf_16
Xramp_en_line ramp_en_near ramp_en_far 0 bus_line

* bank_ctrl, co-simulated; its own power comes from its power report
Xload_clk clk_load clk vdd_others 0 sg13g2_inv_1
Xload_rst_n rst_n_load rst_n vdd_others 0 sg13g2_inv_1
Xload_fgrst fgrst_load fgrst vdd_others 0 sg13g2_inv_1
Ain [clk rst_n fgrst] [d_clk d_rst_n d_fgrst] to_logic
Alogic [d_clk d_rst_n d_fgrst]
+ [d_cmp_clk d_pre_b d_smp_b d_hrst_b d_rrst_b d_ramp_en d_rst d_valid d_arm {bus_digital}] bank_ctrl_model
Aout [d_cmp_clk d_pre_b d_smp_b d_hrst_b d_rrst_b d_ramp_en d_rst d_valid d_arm {bus_digital}]
+ [clock_logic pre_logic smp_logic hrst_logic rrst_logic ramp_en_logic rst_logic valid arm_logic {bus_analog}] from_logic
* The comparator, the clock gate and the comparator clock form a loop through the capture, which
* failed gmin and source stepping at the operating point until it was given a starting guess.
.nodeset v(cmp)=0 v(column_clk)=0
.model to_logic adc_bridge(in_low={{vdd / 2}} in_high={{vdd / 2}} rise_delay=1p fall_delay=1p)
.model bank_ctrl_model d_cosim simulation="ivlng" sim_args=["{root}/build/logic/bank_ctrl_cosim.vvp"]
.model from_logic dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd / 2}} input_load=1f t_rise=50p t_fall=50p)

.control
set num_threads=1
set wr_singlescale
* ngspice drops trtol to 1 with XSPICE devices present; 7 is its usual value. Only typical is
* run here, so the column bench's tighter reltol and 0.5 ns step, which ss and ff needed, are left out.
option method=gear xtrtol=7
* FG floats once MN2 is off, so gmin sits far below the default 1e-12 S
option gmin=1e-16
save i(vcomparator) i(vcapture) i(vfollowers) i(vrest) i(vdrivers) i(vramp) i(vbias) v(cmp) v(valid)
tran 1n {T0 + 2 * FRAME + 5e-9}
wrdata supplies.txt i(vcomparator) i(vcapture) i(vfollowers) i(vrest) i(vdrivers) i(vramp) i(vbias)
meas tran crossing when v(cmp)=0.6 rise=1 from={T0 + FRAME} to={T0 + 2 * FRAME}
let crossing_cycle = (crossing - {T0 + FRAME}) / {CYCLE}
echo "crossing_cycle = $&crossing_cycle"
rusage time
.endc
.end
"""


TRANSIENT_FAILURE = re.compile(r"(?im)^\s*error|failed!|singular matrix|timestep too small|transient op started")

# bank_ctrl's own power, from OpenSTA on the routed block
LOGIC_POWER = "python3 flow/power.py"


def main():
    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    stdcells = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    path = folder / "slice_and_shared.sp"
    path.write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], stdcells))
    # the shared logic's flow and its gate-level run go beside the transistor run, on cores of their own
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        logic_job = pool.submit(shared_logic_power, LOGIC_POWER)
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=3600)
        logic_uw = logic_job.result()
    log = folder / "slice_and_shared.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or TRANSIENT_FAILURE.search(done.stdout + done.stderr):
        raise measure.MeasureError(f"ngspice failed or took a transient operating point; see {log}")
    crossing = measure.read_figures(done.stdout, ["crossing_cycle"])["crossing_cycle"]

    table = measure.read_table(folder / "supplies.txt", len(SUPPLIES) + 1)
    powers = supply_powers(table, SUPPLIES, vdd, T0 + FRAME, T0 + 2 * FRAME)
    figures = column_power({name: powers[name] for name in SLICE_SUPPLIES},
                           {name: powers[name] for name in SHARED_SUPPLIES},
                           logic_uw)
    figures["crossing_cycle"] = crossing
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    measure.run_main(main, "power bench")
