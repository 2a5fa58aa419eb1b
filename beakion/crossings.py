"""Table of the crossings runs (make crossings) for the crossings document, from their signoff sim logs."""
import sys
from pathlib import Path

from beakion.measure import MeasureError, read_figures, run_text

# the figures shown for each block's bench
SHOWN = {
    "bias": ["irep_na", "irep_supply_pct"],
    "sense": ["sens_mv_per_ph", "code_675", "code_700", "code_725", "step_min_codes", "n0_col_245_mv"],
    "hold": ["retained_low", "retained_high", "current_up_fa", "current_down_fa", "fg_mv"],
    "integrator": ["dv1_mv", "n0_headroom_mv"],
    "follower": ["headroom_mv", "vgs_mv", "gain"],
    "ramp": ["ramp_lsb_mv", "ramp_inl_pct", "vr_span_v"],
    "comparator": ["errors", "decide_ns", "input_10_mv", "input_245_mv"],
    "column": ["code_675", "code_700", "code_725", "step_min_codes"],
}


def figures(folder, bench, corner):
    """The shown figures of one run, from the 'name = number' lines of its deck's and post script's logs."""
    return read_figures(run_text(Path(folder, f"{bench}@{corner}", "spec", bench, corner)), SHOWN[bench])


def table(folder):
    rows = []
    for log in sorted(Path(folder).glob("*@*.log")):
        bench, corner = log.stem.split("@")
        try:
            shown = figures(folder, bench, corner)
            cells = ", ".join(f"{name} {value:.4g}" for name, value in shown.items())
        except MeasureError as error:
            cells = f"did not run: {error}"
        rows.append(f"   * - {bench}\n     - {corner}\n     - {cells}")
    if not rows:
        raise MeasureError(f"no crossings logs in {folder}")
    head = ".. list-table::\n   :header-rows: 1\n   :widths: 12 18 70\n\n   * - Bench\n     - Corner\n     - Figures\n"
    return head + "\n".join(rows) + "\n"


if __name__ == "__main__":
    try:
        print(table(sys.argv[1] if len(sys.argv) > 1 else "build/crossings"))
    except MeasureError as error:
        print(f"crossings table failed: {error}", file=sys.stderr)
        sys.exit(1)
