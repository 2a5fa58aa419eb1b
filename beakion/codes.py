"""Column codes from the logic outputs of a transient."""
from beakion.measure import MeasureError, read_table


def valid_codes(table, vdd):
    """The code on CODE[7:0] at the middle of every VALID pulse.

    table columns: time, VALID, CODE0 ... CODE7 (wrdata of the column bench)."""
    if table.shape[1] != 10:
        raise MeasureError(f"expected 10 columns (time, valid, 8 code bits), found {table.shape[1]}")
    time, valid, bits = table[:, 0], table[:, 1] > vdd / 2, table[:, 2:] > vdd / 2
    codes, start = [], None
    for index in range(1, len(time)):
        if valid[index] and not valid[index - 1]:
            start = index
        elif not valid[index] and valid[index - 1] and start is not None:
            middle = (time[start] + time[index]) / 2
            sample = min(range(start, index), key=lambda row: abs(time[row] - middle))
            codes.append(sum(int(bits[sample, bit]) << bit for bit in range(8)))
            start = None
    return codes


def column_figures(codes):
    """Figures of the three conversions at pH 6.75, 7.0 and 7.25, in that order.

    A higher pH leaves N1 nearer VDD, where the falling ramp crosses it earlier, so the codes must fall.
    The smallest step is taken in that direction and goes negative where the order breaks."""
    if len(codes) != 3:
        raise MeasureError(f"expected 3 valid conversions, found {len(codes)}: {codes}")
    low_ph, middle, high_ph = codes
    return {
        "code_675": low_ph,
        "code_700": middle,
        "code_725": high_ph,
        "step_min_codes": min(low_ph - middle, middle - high_ph),
        "code_low": min(codes),
        "code_high": max(codes),
    }


def read_codes(path, vdd):
    return valid_codes(read_table(path, 10), vdd)
