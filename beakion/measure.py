"""Reading ngspice output and integrating noise spectra for the column benches."""
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy

BOLTZMANN = 1.380649e-23

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class MeasureError(RuntimeError):
    pass


def run_main(main, what, also=()):
    """Run a script's main; a measurement error, a missing file, a time-out or one of the exception
    types in also ends it with one line on stderr and exit status 1."""
    try:
        main()
    except (MeasureError, OSError, subprocess.TimeoutExpired, *also) as error:
        print(f"{what} failed: {error}", file=sys.stderr)
        sys.exit(1)


def read_figures(text, names):
    """The values printed as 'name = number' for each of names; the last print of a name wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match[1] in names:
            try:
                value = float(match[2])
            except ValueError:
                raise MeasureError(f"{match[1]} is not a number: {line.strip()!r}")
            if not math.isfinite(value):
                raise MeasureError(f"{match[1]} is not finite: {line.strip()!r}")
            found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("not printed: " + ", ".join(missing))
    return found


def run_text(run):
    """What one bench printed in a signoff run folder: its deck's or its command's log, then any post script's."""
    run = Path(run)
    logs = [log for log in (run / "run.log", run / "command.log") if log.exists()]
    if len(logs) != 1:
        raise MeasureError(f"no single run or command log in {run}")
    post = run / "post.log"
    return "\n".join(log.read_text() for log in logs + ([post] if post.exists() else []))


def signoff_sim(root, config, bench, corner, folder, samples=None, timeout=3600):
    """Runs one bench at one corner with signoff sim into folder, keeps its output beside the folder
    as a .log, and returns what the bench printed."""
    folder = Path(folder)
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(folder)]
    if samples is not None:
        command += ["--samples", str(samples)]
    done = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=timeout)
    log = folder.parent / f"{folder.name}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"signoff sim {bench} at {corner} failed; see {log}")
    return run_text(folder / "spec" / bench / corner)


def read_table(path, columns):
    """A wrdata file as an array of shape (rows, columns); every line must hold exactly that many numbers."""
    rows = []
    with open(path) as table:
        for number, line in enumerate(table, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != columns:
                raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {columns}")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: not finite: {line.strip()!r}")
            rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return numpy.array(rows)


def spectrum(path):
    """Frequency and one-sided power density from a wrdata file of a .noise spectrum (frequency, density per root hertz)."""
    table = read_table(path, 2)
    frequency, density = table[:, 0], table[:, 1]
    if numpy.any(numpy.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError(f"{path}: frequencies are not positive and rising")
    if numpy.any(density < 0):
        raise MeasureError(f"{path}: negative noise density")
    return frequency, density**2


def window_gain(frequency, window, period=None, baseline=0):
    """|H(f)|^2 of integrating over window seconds, less the mean of baseline earlier windows spaced by period.

    With no window the signal is taken as sampled at one instant."""
    gain = numpy.ones_like(frequency) if window is None else (window * numpy.sinc(frequency * window)) ** 2
    if baseline:
        phases = numpy.exp(-2j * math.pi * numpy.outer(frequency, numpy.arange(1, baseline + 1)) * period)
        gain = gain * numpy.abs(1 - phases.mean(axis=1)) ** 2
    return gain


def density_on(grid, frequency, power):
    """A power density interpolated in log-log onto grid."""
    return numpy.exp(numpy.interp(numpy.log(grid), numpy.log(frequency), numpy.log(numpy.maximum(power, 1e-300))))


def integrated_variance(frequency, power, window, period=None, baseline=0, points=400000):
    """Variance of the integral of a noise current over window seconds (A^2 s^2), read against a baseline.

    The spectrum is interpolated in log-log on a dense grid, because the window's response
    oscillates once every 1/window hertz."""
    grid = numpy.geomspace(frequency[0], frequency[-1], points)
    return float(numpy.trapezoid(density_on(grid, frequency, power) * window_gain(grid, window, period, baseline), grid))


def pair_input_variance(frequency, power, integration):
    """Input-referred variance of a differential pair (two devices of density power, V^2/Hz each)
    that integrates its input for integration seconds, as a StrongARM does before it regenerates."""
    if integration <= 0:
        raise MeasureError(f"integration time {integration} s is not positive")
    return 2 * integrated_variance(frequency, power, integration) / integration**2


def kt_over_c(capacitance, kelvin):
    """The rms voltage of kT/C noise."""
    if capacitance <= 0:
        raise MeasureError(f"capacitance {capacitance} is not positive")
    return math.sqrt(BOLTZMANN * kelvin / capacitance)


def rms_over_band(frequency, power, low, high, points=20000):
    """Root of the integral of a one-sided power density between low and high hertz."""
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasureError(f"band {low} to {high} Hz lies outside the spectrum")
    grid = numpy.geomspace(low, high, points)
    return math.sqrt(float(numpy.trapezoid(density_on(grid, frequency, power), grid)))


def quadrature(terms):
    return math.sqrt(sum(value * value for value in terms))
