"""Codes of the column bench, read from the logic outputs that the deck wrote."""
import os
import sys
from pathlib import Path

from beakion import codes
from beakion.measure import MeasureError


def main():
    path = Path(os.environ["SIGNOFF_DIR"], "column_bits.txt")
    figures = codes.column_figures(codes.read_codes(path, float(os.environ["SIGNOFF_VDD"])))
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"column codes failed: {error}", file=sys.stderr)
        sys.exit(1)
