# ==============================================================================
# conversion.py          Code density of the converter on a slow ramp
# ==============================================================================

import argparse
import math
import os
import sys
from fractions import Fraction
from pathlib import Path

from lysro.checks import stopped

BITS      = 8
FILE      = "codes.txt"
COLUMNS   = 4          # time, code, time, mark
LEVEL     = 0.01       # V, largest offset of a code from an integer, a mark from 0 or 1
TOLERANCE = 1e-6       # relative, on the times of the rows


class ConversionError(Exception):
    pass


def check_bits(bits):
    if bits < 2:
        raise ConversionError(f"a converter of {bits} bits has no inner code, "
                              "at least 2 bits are needed")


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def read_rows(path):
    """Line number and the four values of each row of a wrdata file."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ConversionError(f"cannot read {path} (no such file)") from None
    except UnicodeDecodeError:
        raise ConversionError(f"cannot read {path} (not text)") from None
    except OSError as error:
        raise ConversionError(f"cannot read {path} ({error.strerror})") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != COLUMNS:
            raise ConversionError(f"{path} line {number} holds {len(words)} values, "
                                  f"not {COLUMNS}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ConversionError(f"{path} line {number} holds {line.strip()!r}, "
                                  "not numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise ConversionError(f"{path} line {number} holds {line.strip()!r}, "
                                  "not finite numbers")
        rows.append((number, values))
    if not rows:
        raise ConversionError(f"{path} holds no rows")
    return rows


def check_times(rows, path):
    # Each time is held against the line through the first and last rows,
    # within a share of the time itself. wrdata prints nine digits, so the
    # rounding of late times reaches parts in 1e5 of one step, and a check of
    # each step against the next would fail a long sweep.
    first = rows[0][1][0]
    step = (rows[-1][1][0] - first) / (len(rows) - 1) if len(rows) > 1 else 0.0
    if len(rows) > 1 and not step > 0:
        raise ConversionError(f"the times of {path} do not rise")

    for index, (number, (time, _, scale, _)) in enumerate(rows):
        if abs(scale - time) > TOLERANCE * max(abs(time), step):
            raise ConversionError(f"{path} line {number} holds two times, {time:.9g} s "
                                  f"and {scale:.9g} s")
        expected = first + index * step
        if abs(time - expected) > TOLERANCE * max(abs(expected), step):
            raise ConversionError(f"{path} line {number} is off the step, at {time:.9g} s "
                                  f"where {expected:.9g} s is due (step {step:.9g} s)")


def mark_of(value, number, path):
    for mark in (0, 1):
        if abs(value - mark) <= LEVEL:
            return mark
    raise ConversionError(f"{path} line {number} holds the mark {value:g}, neither 0 nor 1")


def code_of(value, number, path, bits):
    code = round(value)
    if abs(value - code) > LEVEL:
        raise ConversionError(f"{path} line {number} holds the code {value:g}, "
                              "not an integer")
    if not 0 <= code < 2**bits:
        raise ConversionError(f"{path} line {number} holds the code {code}, outside "
                              f"0 to {2**bits - 1}")
    return code


def read_codes(path, bits=BITS):
    """Codes of the marked rows of a wrdata file of time, code, time and mark,
    in the order of the rows."""
    check_bits(bits)
    path = Path(path)
    rows = read_rows(path)
    check_times(rows, path)

    marks = [mark_of(values[3], number, path) for number, values in rows]
    marked = [index for index, mark in enumerate(marks) if mark]
    if not marked:
        raise ConversionError(f"no row of {path} is marked")
    if marked[-1] - marked[0] + 1 != len(marked):
        gap = marks.index(0, marked[0])
        raise ConversionError(f"the marked rows of {path} are not one block (line "
                              f"{rows[gap][0]} is unmarked between marked rows)")
    if len(marked) < 2**bits:
        raise ConversionError(f"{path} holds {len(marked)} marked rows, fewer than the "
                              f"{2**bits} codes of {bits} bits")

    # Codes of the lead-in and lead-out rows are not judged, because they are
    # not counted
    return [code_of(rows[index][1][1], rows[index][0], path, bits) for index in marked]


# ------------------------------------------------------------------------------
# Code density
# ------------------------------------------------------------------------------

def histogram(codes, bits=BITS):
    """Hits of each code from 0 to 2**bits - 1."""
    check_bits(bits)
    hits = [0] * 2**bits
    for code in codes:
        if not 0 <= code < len(hits):
            raise ConversionError(f"the code {code} lies outside 0 to {len(hits) - 1}")
        hits[code] += 1
    return hits


def missing_codes(hits):
    return sum(1 for count in hits if count == 0)


def average_width(hits):
    """Mean hits of the inner codes. The end codes hold every input below and
    above the range, so they have no width."""
    if len(hits) < 4:
        raise ConversionError(f"{len(hits)} codes leave no inner code")
    inner = hits[1:-1]
    width = Fraction(sum(inner), len(inner))
    if width == 0:
        raise ConversionError("no inner code is hit, so the average width is zero")
    return width


def dnl(hits):
    """DNL of each inner code, in LSB."""
    width = average_width(hits)
    return {code: hits[code] / width - 1 for code in range(1, len(hits) - 1)}


def inl(hits):
    """INL of each transition from code 1 to the top code, in LSB, against
    the line through the end transitions."""
    width = average_width(hits)
    errors = {}
    above_first = 0          # T(c) - T(1), in hits
    for code in range(1, len(hits)):
        errors[code] = above_first / width - (code - 1)
        above_first += hits[code]
    return errors


def largest(errors):
    """Code and size of the largest error, the lowest code on a tie."""
    code = max(errors, key=lambda key: abs(errors[key]))
    return code, abs(errors[code])


def figures(codes, bits=BITS):
    hits = histogram(codes, bits)
    dnl_code, dnl_lsb = largest(dnl(hits))
    inl_code, inl_lsb = largest(inl(hits))
    return {
        "conversions":   len(codes),
        "missing_codes": missing_codes(hits),
        "dnl_lsb":       dnl_lsb,
        "dnl_code":      dnl_code,
        "inl_lsb":       inl_lsb,
        "inl_code":      inl_code,
    }


def figure_lines(results):
    return [f"{name} = {value}" if isinstance(value, int) else f"{name} = {float(value):.6g}"
            for name, value in results.items()]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def fail(message):
    print("CONVERSION FAIL: " + " ".join(str(message).split()), file=sys.stderr, flush=True)
    return 2


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lysro.checks.conversion",
        description="Missing codes, DNL and INL of the converter from the code density of "
                    "a slow ramp, read from the deck's wrdata file of code and mark.")
    parser.add_argument("--bits", type=int, default=BITS, help="resolution of the converter")
    parser.add_argument("--dir", help="run folder, SIGNOFF_DIR when not given")
    parser.add_argument("--file", default=FILE, help="wrdata file in the run folder")
    arguments = parser.parse_args(argv)

    try:
        folder = arguments.dir if arguments.dir is not None else os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ConversionError("no --dir is given and SIGNOFF_DIR is not set")
        codes = read_codes(Path(folder) / arguments.file, arguments.bits)
        lines = figure_lines(figures(codes, arguments.bits))
    except ConversionError as failure:
        return fail(failure)
    except Exception as error:
        # A crash is reported as a failed check on one line, never a pass
        return fail(stopped(error))

    print("\n".join(lines), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
