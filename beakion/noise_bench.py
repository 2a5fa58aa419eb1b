"""Input-referred noise of one pH reading, estimated from .noise runs plus kT/C and quantization.

ngspice has no periodic noise analysis and its devices are silent in transient, so each clocked
stage is taken at its operating point and its spectrum weighted by how the conversion samples it."""
import math
import os
import re
import subprocess
from pathlib import Path

import numpy

from beakion import measure

CYCLE = 5e-9
FRAME = 320 * CYCLE
WINDOW = 304 * CYCLE
BASELINE = 16
CROSSING_CYCLES = 190
KELVIN_OFFSET = 273.15


class Run:
    """One ngspice run in its own folder, with the corner's header and the cells under test."""

    def __init__(self, folder, header, netlist, stdcells, title="Beakion noise bench"):
        self.folder, self.header, self.netlist, self.stdcells = Path(folder), Path(header), Path(netlist), stdcells
        self.title = title

    def __call__(self, name, body, names):
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"{self.title}: {name}\n.include \"{self.header}\"\n.include \"{self.netlist}\"\n"
                        f".include \"{self.stdcells}\"\n{body}\n.end\n")
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True, timeout=1200)
        log = self.folder / f"{name}.log"
        log.write_text(done.stdout + done.stderr)
        if done.returncode != 0 or re.search(r"(?im)^\s*error|failed!|singular matrix|timestep too small", done.stdout + done.stderr):
            raise measure.MeasureError(f"ngspice failed in {name}; see {log}")
        return measure.read_figures(done.stdout, names)


# The pixel half of pixel_replica is deselected here, with its column line on VDD.
# the bank's ramp line with its 63 other followers, as benches/bank_ramp.inc builds it
ROOT = Path(__file__).resolve().parent.parent
BANK_RAMP = (f'.include "{ROOT / "benches/bank_lines.inc"}"\n'
             f'.include "{ROOT / "benches/bank_ramp.inc"}"')
BIAS = """Vdd vdd 0 {vdd}
Iref vdd iref 1u
Xbias iref vbn vcas vdd 0 bias
Xfront vdd vrst 0 0 vcas vrst vdd 0 pixel_replica"""

SCHEMATICS = ROOT / "circuits"


def current_noise(run, name, circuit, source):
    """Operating current through Vsense and the spectrum of its noise, with source as the .noise input."""
    current = run(name, f"""{circuit}
Hout out 0 Vsense 1
.control
option sparse
op
let current = abs(i(vsense))
echo "current = $&current"
noise v(out) {source} dec 40 10 1e9
setplot noise1
wrdata {name}_noise.txt onoise_spectrum
.endc""", ["current"])["current"]
    return (current, *measure.spectrum(run.folder / f"{name}_noise.txt"))


def deck_body(path):
    """A bench deck less its title line and .end, to run under this bench's header."""
    lines = Path(path).read_text().splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def subcircuit_device(netlist_text, cell, device, model="cap_cmim"):
    """w and l, in metres, of one instance of model inside a subcircuit of the netlist."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b(.*?)^\.ends", netlist_text)
    if not body:
        raise measure.MeasureError(f"no subcircuit {cell} in the netlist")
    line = re.search(rf"(?im)^{device}\s.*{model}.*$", body[1])
    if not line:
        raise measure.MeasureError(f"no {model} {device} in {cell}")
    size = dict(re.findall(r"\b([wl])\s*=\s*([\d.]+)u\b", line[0]))
    if set(size) != {"w", "l"}:
        raise measure.MeasureError(f"{device} in {cell} has no plain w and l in um: {line[0]}")
    return float(size["w"]) * 1e-6, float(size["l"]) * 1e-6


def comparator_noise(run, vdd, level):
    """Input-referred noise of the StrongARM, from its input pairs integrating for the regeneration delay.

    Each side has a PMOS input device feeding its p node and an NMOS input device draining it, so
    their signal currents add. The input noise density of one side comes from .noise of the two
    devices at the evaluation bias (gates at the crossing level, p node near mid-rail), counted twice
    for the pair. It is integrated over the time from the clock edge until the outputs reach 0.4 V,
    which a transient of the comparator measures with both inputs at the crossing level. Sizes come
    from the schematic, because the extracted netlist renames its devices."""
    text = (SCHEMATICS / "comparator.spice").read_text()
    p_width, p_length = subcircuit_device(text, "comparator", "XM1", "sg13_lv_pmos")
    n_width, n_length = subcircuit_device(text, "comparator", "XMN1", "sg13_lv_nmos")
    delay = run("comparator_delay", f"""
{BIAS.format(vdd=vdd)}
Vin n1 0 {level}
Xsignal n1 vs vbn vdd 0 follower
Xramp_side n1 vr vbn vdd 0 follower
Vclock clock_in 0 PWL(0 0 10n 0 10.05n {vdd})
Xclock clock clock_in vdd 0 sg13g2_buf_1
Xcomparator vs vr clock out vdd 0 comparator
.control
tran 5p 12n
meas tran edge when v(clock)={vdd / 2} rise=1
meas tran outputs when v(xcomparator.outp)=0.4 rise=1
meas tran level_vs find v(vs) at=9.9n
let integration_ns = (outputs - edge) * 1e9
echo "integration_ns = $&integration_ns"
echo "level_vs = $&level_vs"
.endc""", ["integration_ns", "level_vs"])
    integration = delay["integration_ns"] * 1e-9
    if not 0 < integration < 2.5e-9:
        raise measure.MeasureError(f"comparator integration time {integration} s is outside the clock's high phase")
    run("comparator_pair", f"""
Vdd vdd 0 {vdd}
Vgate gate 0 dc {delay['level_vs']} ac 1
Vnode node_source 0 {vdd / 2}
Vsense node node_source 0
Vtail tail 0 0.05
Xinput_p node gate vdd vdd sg13_lv_pmos w={p_width} l={p_length}
Xinput_n node gate tail 0 sg13_lv_nmos w={n_width} l={n_length}
Hout out 0 Vsense 1
.control
option sparse
noise v(out) vgate dec 40 1e3 1e11
setplot noise1
wrdata pair_noise.txt inoise_spectrum
.endc""", [])
    frequency, power = measure.spectrum(run.folder / "pair_noise.txt")
    return math.sqrt(measure.pair_input_variance(frequency, power, integration))


def capacitance(run, name, body, probe, vdd):
    """Small-signal capacitance from node probe to ground, from an AC run at 1 MHz."""
    return run(name, f"""{BIAS.format(vdd=vdd)}
{body}
.control
ac lin 1 1e6 1e6
let capacitance = abs(imag(i({probe}))) / (2 * pi * 1e6)
echo "capacitance = $&capacitance"
.endc""", ["capacitance"])["capacitance"]


def main():
    folder, corner_vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + KELVIN_OFFSET
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    stdcells = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    run = Run(folder, os.environ["SIGNOFF_HEADER"], netlist, stdcells)
    root = Path(__file__).resolve().parent.parent

    # sensitivity and operating point
    sense = run("sense", deck_body(root / "benches/sense.sp"),
                ["sens_mv_per_ph", "fg_released", "col_700", "vrst_700", "n1_700"])
    sensitivity = sense["sens_mv_per_ph"]

    # integration, hold and ramp capacitances at this corner, with the follower inputs on them
    integration_node = f"""Vcol col 0 {sense['col_700']}
Vprecharge pre_b 0 {corner_vdd}
Vreset hrst_b 0 {corner_vdd}
Vn1 n1 0 dc {sense['n1_700']} ac 1
Xintegrator col n1 vcas pre_b smp_b hrst_b vdd 0 integrator
Xsignal n1 vs vbn vdd 0 follower"""
    c_integration = capacitance(run, "c_integration", integration_node + "\nVsample smp_b 0 0", "vn1", corner_vdd)
    c_hold = capacitance(run, "c_hold", integration_node + f"\nVsample smp_b 0 {corner_vdd}", "vn1", corner_vdd)
    c_ramp = capacitance(run, "c_ramp", f"""{BANK_RAMP}
Vramp vramp 0 dc {corner_vdd - 0.2} ac 1
Vreset rrst_b 0 {corner_vdd}
Venable ramp_en 0 {corner_vdd}
Xramp vramp rrst_b ramp_en vbn vdd 0 bank_ramp
Xramp_follower vramp vr vbn vdd 0 follower""", "vramp", corner_vdd)

    # pixel current noise at its operating point after reset
    _, frequency, power = current_noise(run, "pixel", f"""
Vfg fg 0 dc {sense['fg_released']} ac 1
Vcol col_source 0 {sense['col_700']}
Vsense col_source col 0
Vrst_level vrst 0 {sense['vrst_700']}
Vsel sel 0 {corner_vdd}
Vdd vdd 0 {corner_vdd}
Iref vdd iref 1u
Xbias iref vbn vcas vdd 0 bias
Xpixel col fg sel 0 vcas vrst vdd 0 pixel_replica""", "vfg")
    pixel_total = measure.integrated_variance(frequency, power, WINDOW, FRAME, BASELINE)
    white = float(power[(frequency >= 1e5) & (frequency <= 1e6)].mean())
    pixel_white = measure.integrated_variance(frequency, numpy.full_like(power, white), WINDOW, FRAME, BASELINE)
    shot = math.sqrt(pixel_white) / c_integration
    flicker = math.sqrt(max(pixel_total - pixel_white, 0)) / c_integration

    # follower output noise, loaded by a comparator input
    follower = run("follower", f"""
{BIAS.format(vdd=corner_vdd)}
Vin n1 0 dc {sense['n1_700']} ac 1
Xfollower n1 vs vbn vdd 0 follower
Vother vr 0 dc {sense['n1_700'] - 0.4}
Vclock clock 0 0
Xcomparator vs vr clock out vdd 0 comparator
.control
option sparse
ac lin 1 1e3 1e3
let gain = abs(v(vs))
echo "gain = $&gain"
noise v(vs) vin dec 40 10 1e10
setplot noise1
wrdata follower_noise.txt onoise_spectrum
.endc""", ["gain"])
    frequency, power = measure.spectrum(folder / "follower_noise.txt")
    sampled = measure.integrated_variance(frequency, power, None, FRAME, BASELINE)
    follower_noise = math.sqrt(2 * sampled) / follower["gain"]

    # ramp sink current over the ramp, and the reset's kT/C
    ramp_sink, frequency, power = current_noise(run, "ramp", f"""
{BIAS.format(vdd=corner_vdd)}
Vramp ramp_source 0 {corner_vdd - 0.2}
Vsense ramp_source vramp 0
Venable enable 0 dc {corner_vdd} ac 1
Vreset reset_b 0 {corner_vdd}
Xramp vramp reset_b enable vbn vdd 0 ramp_gen""", "venable")
    ramp_current = measure.integrated_variance(frequency, power, CROSSING_CYCLES * CYCLE, FRAME, BASELINE)
    baseline_factor = math.sqrt(1 + 1 / BASELINE)
    ramp_noise = math.hypot(math.sqrt(ramp_current) / c_ramp,
                            measure.kt_over_c(c_ramp, kelvin) * baseline_factor)

    # sampled kT/C of precharge, hold reset and the sample switch opening
    ktc = baseline_factor * math.hypot(measure.kt_over_c(c_integration, kelvin), measure.kt_over_c(c_hold, kelvin))

    lsb = ramp_sink * CYCLE / c_ramp
    quantization = baseline_factor * lsb / math.sqrt(12)

    comparator = comparator_noise(run, corner_vdd, sense["n1_700"]) * baseline_factor / follower["gain"]

    terms = {"ktc_mv": ktc, "shot_mv": shot, "flicker_mv": flicker, "follower_mv": follower_noise,
             "comparator_mv": comparator, "ramp_mv": ramp_noise, "quantization_mv": quantization}
    reading = measure.quadrature(terms.values())
    for name, value in terms.items():
        print(f"{name} = {value * 1e3:.4g}")
    print(f"lsb_mv = {lsb * 1e3:.4g}")
    print(f"c_integration_ff = {c_integration * 1e15:.4g}")
    print(f"c_hold_ff = {c_hold * 1e15:.4g}")
    print(f"c_ramp_ff = {c_ramp * 1e15:.4g}")
    print(f"reading_mv = {reading * 1e3:.4g}")
    print(f"sens_mv_per_ph = {sensitivity:.4g}")
    print(f"noise_ph_rms = {reading * 1e3 / sensitivity:.4g}")


if __name__ == "__main__":
    measure.run_main(main, "noise bench", also=(KeyError,))
