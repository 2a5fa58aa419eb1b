"""Logic bench: the bank's logic and the standalone column_ctrl around the column model in Icarus, with their reset tests."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/bank_ctrl.sv", "rtl/column_capture.sv", "rtl/column_ctrl.sv", "rtl/bank.sv"]
BENCHES = ["column_bench", "bank_bench"]


class BenchError(RuntimeError):
    pass


def read_summary(text, bench="column_bench"):
    """failures and reset_unknowns from the one summary line that the bench prints as it finishes."""
    pattern = re.compile(re.escape(bench) + r" summary: checks = (\d+) failures = (\d+) reset_unknowns = (\d+)")
    lines = [line.strip() for line in text.splitlines() if line.lstrip().startswith(f"{bench} summary")]
    if not lines:
        raise BenchError(f"no summary line from {bench}: the bench ended early")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} summary lines from {bench}")
    match = pattern.fullmatch(lines[0])
    if not match:
        raise BenchError(f"garbled summary line: {lines[0]!r}")
    checks, failures, unknowns = (int(group) for group in match.groups())
    if checks == 0:
        raise BenchError(f"{bench} checked nothing")
    return failures, unknowns


def run(command, folder, log, timeout):
    """One tool run, its output kept in log; a non-zero exit or a time-out fails."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {timeout} s")
    except OSError as error:
        raise BenchError(f"{command[0]} did not start: {error}")
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}; see {folder / log}")
    return done.stdout


def bench(folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    sources = ["model/column_model.sv", *RTL, f"tests/logic/{name}.sv"]
    run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-I", str(ROOT / "tests/logic"), "-s", name,
         "-o", f"{name}.vvp", *(str(ROOT / source) for source in sources)], folder, f"{name}_compile.log", 300)
    return read_summary(run(["vvp", "-n", f"{name}.vvp"], folder, f"{name}.log", 900), name)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic_bench")
    failures = unknowns = 0
    try:
        for name in BENCHES:
            bench_failures, bench_unknowns = bench(folder, name)
            print(f"{name}: failures {bench_failures}, reset unknowns {bench_unknowns}")
            failures += bench_failures
            unknowns += bench_unknowns
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
