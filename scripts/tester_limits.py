#!/usr/bin/env python3
"""Tester limits from the test ratio"""

import argparse
import csv
import math
import re
import sys

COLUMNS = ["row", "where", "value", "unit", "netlist"]
CORNER_ROW = "test_ratio"
MISMATCH_ROW = "test_ratio_mismatch"
SPREAD_ROW = "test_ratio_mismatch_high"

# Guard band: three times the upper 95 % confidence bound on the ratio's relative sigma under
# mismatch, from at least 30 samples at one corner.
GUARD_SIGMAS = 3.0
CONFIDENCE_Z = 1.6449
SPREAD_MIN_SAMPLES = 30

# The specification's gain row at 207 MHz, and the test mode's share of it
GAIN_MIN = 8.0
GAIN_MAX = 12.0
TEST_SHARE = 0.25

# Round each limit inwards to this many decimals, so that rounding never widens the window.
DECIMALS = 3


class InputError(Exception):
    pass


def progress(message):
    print(f"tester_limits: {message}", file=sys.stderr, flush=True)


def parse_value(text, path, line_number):
    # Refuse what float() takes but a figure never is (nan, inf, hex, blanks)
    if not re.fullmatch(r"[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?", text):
        if text.strip() == "":
            raise InputError(f"{path}: line {line_number}: the value is empty")
        raise InputError(f"{path}: line {line_number}: \"{text}\" is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise InputError(f"{path}: line {line_number}: \"{text}\" is not finite")
    if value <= 0.0:
        raise InputError(f"{path}: line {line_number}: ratio {text} is not positive")
    return value


def read_values(path):
    """Return the test ratio by corner and the mismatch samples by corner."""

    # Read the file
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle, strict=True))
    except FileNotFoundError:
        raise InputError(f"{path}: file not found")
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise InputError(f"{path}: cannot read: {error}")
    if not lines:
        raise InputError(f"{path}: file is empty")

    # Check the header
    header = lines[0]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise InputError(f"{path}: header \"{','.join(header)}\" lacks column {', '.join(missing)}")
    index = {name: header.index(name) for name in COLUMNS}

    # Collect the rows
    corners = {}
    samples = {}
    spread = {}
    seen = set()
    for line_number, fields in enumerate(lines[1:], start=2):
        if not fields:
            raise InputError(f"{path}: line {line_number} is empty")
        if len(fields) != len(header):
            raise InputError(f"{path}: line {line_number} has {len(fields)} fields, expected {len(header)}")
        row = fields[index["row"]]
        where = fields[index["where"]]
        if row not in (CORNER_ROW, MISMATCH_ROW, SPREAD_ROW):
            continue
        if fields[index["unit"]] != "1":
            raise InputError(f"{path}: line {line_number}: unit \"{fields[index['unit']]}\", expected \"1\"")
        value = parse_value(fields[index["value"]], path, line_number)
        entry = (value, where)
        seen.add(row)

        if row == CORNER_ROW:
            if where in corners:
                raise InputError(f"{path}: line {line_number}: {row} at {where} is given twice")
            corners[where] = entry
        else:
            match = re.fullmatch(r"(\S+) sample ([0-9]+)", where)
            if not match:
                raise InputError(f"{path}: line {line_number}: \"{where}\" is not \"CORNER sample N\"")
            samples.setdefault(match.group(1), []).append(entry)
            if row == SPREAD_ROW:
                spread.setdefault(match.group(1), []).append(value)

    # Check that every row is there
    if not corners:
        raise InputError(f"{path}: no row {CORNER_ROW}")
    if MISMATCH_ROW not in seen:
        raise InputError(f"{path}: no row {MISMATCH_ROW}")
    if not spread:
        raise InputError(f"{path}: no row {SPREAD_ROW}")
    return corners, samples, spread


def excursion(corners, samples, path):
    """Return the largest rise and fall of the samples about their own corner."""
    rise = (0.0, None)
    fall = (0.0, None)
    for corner, entries in samples.items():
        if corner not in corners:
            raise InputError(f"{path}: {MISMATCH_ROW} has samples at {corner}, but {CORNER_ROW} has no {corner}")
        nominal = corners[corner][0]
        for value, where in entries:
            if value - nominal > rise[0]:
                rise = (value - nominal, where)
            if nominal - value > fall[0]:
                fall = (nominal - value, where)
    return rise, fall


def sigma_bound(spread, path):
    """Return the spread row's corner, sample count, relative sigma and its upper confidence bound."""
    if len(spread) != 1:
        raise InputError(f"{path}: {SPREAD_ROW} has samples at {', '.join(sorted(spread))}, expected one corner")
    corner, values = next(iter(spread.items()))
    count = len(values)
    if count < SPREAD_MIN_SAMPLES:
        raise InputError(f"{path}: {SPREAD_ROW} has {count} samples, expected at least {SPREAD_MIN_SAMPLES}")

    # Take the sample sigma about the samples' own mean
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1)) / mean

    # Bound it from above with the chi-square law (Wilson and Hilferty's form of its lower quantile)
    freedom = count - 1
    chi_square = freedom * (1 - 2 / (9 * freedom) - CONFIDENCE_Z * math.sqrt(2 / (9 * freedom))) ** 3
    return corner, count, sigma, sigma * math.sqrt(freedom / chi_square)


def write_limits(path, values_path, minimum, maximum, notes):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by scripts/tester_limits.py from {values_path}. Do not edit this file,\n")
        handle.write("# run make tester-limits after signoff run instead.\n")
        for note in notes:
            handle.write(f"# {note}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["name", "min", "max", "unit"])
        writer.writerow(["test_gain_207", f"{minimum:.{DECIMALS}f}", f"{maximum:.{DECIMALS}f}", "V/V"])


def main():
    parser = argparse.ArgumentParser(description="Derive the tester's limits on the test-mode gain.")
    parser.add_argument("values", help="values.csv of signoff run")
    parser.add_argument("output", help="limits file to write")
    arguments = parser.parse_args()

    # Read the ratios
    progress(f"reading {arguments.values}")
    corners, samples, spread = read_values(arguments.values)
    sample_count = sum(len(entries) for entries in samples.values())
    progress(f"found {CORNER_ROW} at {len(corners)} corners and {sample_count} mismatch samples "
             f"at {', '.join(sorted(samples))}")

    # Find the corner extremes
    high_corner = max(corners, key=lambda corner: corners[corner][0])
    low_corner = min(corners, key=lambda corner: corners[corner][0])
    corner_high = corners[high_corner][0]
    corner_low = corners[low_corner][0]
    progress(f"corners give {corner_low:.5f} at {low_corner} to {corner_high:.5f} at {high_corner}")

    # Widen them by the statistical guard band, or by a sample seen further out
    spread_corner, spread_count, sigma, sigma_upper = sigma_bound(spread, arguments.values)
    guard = GUARD_SIGMAS * sigma_upper
    progress(f"{SPREAD_ROW} gives a relative sigma of {sigma:.6f} from {spread_count} samples at {spread_corner}, "
             f"{sigma_upper:.6f} at 95 % confidence")
    (rise, rise_where), (fall, fall_where) = excursion(corners, samples, arguments.values)
    guard_high = corner_high * guard
    guard_low = corner_low * guard
    basis = f"{GUARD_SIGMAS:g} sigma at 95 % confidence"
    high_basis = basis if guard_high >= rise else f"the largest rise of a mismatch sample, {rise_where}"
    low_basis = basis if guard_low >= fall else f"the largest fall of a mismatch sample, {fall_where}"
    added_high = max(guard_high, rise)
    added_low = max(guard_low, fall)
    ratio_high = corner_high + added_high
    ratio_low = corner_low - added_low
    high_note = f"R_high {ratio_high:.5f} is {corner_high:.5f} at {high_corner} plus {added_high:.5f} ({high_basis})"
    low_note = f"R_low {ratio_low:.5f} is {corner_low:.5f} at {low_corner} less {added_low:.5f} ({low_basis})"
    progress("widened each corner extreme by its guard band")

    # Bound the test-mode gain
    # Snap to 1e-6 of a step first, so that a product like 2 x 1.0815 is not pushed a step out.
    scale = 10 ** DECIMALS
    minimum = math.ceil(round(GAIN_MIN * TEST_SHARE * ratio_high * scale, 6)) / scale
    maximum = math.floor(round(GAIN_MAX * TEST_SHARE * ratio_low * scale, 6)) / scale
    print(f"ratio_sigma = {sigma:.6f}")
    print(f"ratio_sigma_upper = {sigma_upper:.6f}")
    print(f"ratio_low = {ratio_low:.5f}")
    print(f"ratio_high = {ratio_high:.5f}")
    print(f"ratio_low_seen: {low_corner} ({corner_low:.5f}) less {added_low:.5f} ({low_basis})")
    print(f"ratio_high_seen: {high_corner} ({corner_high:.5f}) plus {added_high:.5f} ({high_basis})")
    print(f"test_gain_min = {minimum:.{DECIMALS}f}")
    print(f"test_gain_max = {maximum:.{DECIMALS}f}")
    sys.stdout.flush()
    if minimum > maximum:
        raise InputError(f"the window is empty: {GAIN_MIN * TEST_SHARE:g} R_high = {minimum:.{DECIMALS}f} "
                         f"exceeds {GAIN_MAX * TEST_SHARE:g} R_low = {maximum:.{DECIMALS}f}, "
                         f"so no limit on the test-mode gain holds the gain within {GAIN_MIN:g} to {GAIN_MAX:g} V/V; "
                         f"{arguments.output} was not written")

    # Write the limits
    notes = [
        f"Test-mode gain from TEST at 207 MHz, antenna open. A part inside these limits has an antenna-path",
        f"gain G = 4 Gt / R within {GAIN_MIN:g} to {GAIN_MAX:g} V/V for every test ratio R from R_low to R_high,",
        f"so min = {GAIN_MIN * TEST_SHARE:g} R_high and max = {GAIN_MAX * TEST_SHARE:g} R_low, each rounded inwards.",
        high_note + ".",
        low_note + ".",
        f"The guard band is {GUARD_SIGMAS:g} times the upper 95 % confidence bound on the ratio's relative sigma",
        f"under mismatch, {sigma_upper:.6f} from a sample sigma of {sigma:.6f} over {spread_count} samples at {spread_corner},",
        f"unless a mismatch sample was seen further out.",
        f"Rows {CORNER_ROW} ({len(corners)} corners), {MISMATCH_ROW} and {SPREAD_ROW} ({sample_count} samples in all).",
    ]
    write_limits(arguments.output, arguments.values, minimum, maximum, notes)
    progress(f"wrote {arguments.output}")


if __name__ == "__main__":
    try:
        main()
    except InputError as error:
        print(f"tester_limits: error: {error}", file=sys.stderr)
        sys.exit(1)
