"""Codes of the column bench, read from the logic outputs that the deck wrote."""
import os
from pathlib import Path

from beakion import codes, measure


def main():
    path = Path(os.environ["SIGNOFF_DIR"], "column_bits.txt")
    figures = codes.column_figures(codes.read_codes(path, float(os.environ["SIGNOFF_VDD"])))
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    measure.run_main(main, "column codes", also=(KeyError,))
