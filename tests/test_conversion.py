# ==============================================================================
# test_conversion.py     Code density of the converter on written code files
# ==============================================================================

import math
import os
import re
import subprocess
import sys
from fractions import Fraction as F

import pytest

from conftest import TESTS

from cases.conversion_cases import STEP, ramp, rows, sweep, wrdata, write_codes
from lysro.checks import conversion
from lysro.checks.conversion import (ConversionError, dnl, figures, histogram, inl, largest,
                                     missing_codes, read_codes)

FIGURE = re.compile(r"(?P<name>\w+) = (?P<value>\S+)")
NAMES  = ("conversions", "missing_codes", "dnl_lsb", "dnl_code", "inl_lsb", "inl_code")

# ------------------------------------------------------------------------------
# 3-bit transfers, hits of codes 0 to 7
# ------------------------------------------------------------------------------

# Inner codes 4 hits wide, W = 4
IDEAL = [7, 4, 4, 4, 4, 4, 4, 2]

# Code 3 is 10 hits wide, W = 30 / 6 = 5
WIDE = [3, 4, 4, 10, 4, 4, 4, 6]
WIDE_DNL = {1: F(-1, 5), 2: F(-1, 5), 3: F(1), 4: F(-1, 5), 5: F(-1, 5), 6: F(-1, 5)}
WIDE_INL = {1: 0, 2: F(-1, 5), 3: F(-2, 5), 4: F(3, 5), 5: F(2, 5), 6: F(1, 5), 7: 0}

# Code 3 is missed, W = 24 / 6 = 4
MISSING = [5, 6, 5, 0, 5, 5, 3, 4]
MISSING_DNL = {1: F(1, 2), 2: F(1, 4), 3: F(-1), 4: F(1, 4), 5: F(1, 4), 6: F(-1, 4)}
MISSING_INL = {1: 0, 2: F(1, 2), 3: F(3, 4), 4: F(-1, 4), 5: 0, 6: F(1, 4), 7: 0}

# Errors of +11/25 and -7/25 LSB in both orders, W = 25 / 6
DNL_FIRST = [2, 4, 6, 4, 4, 3, 4, 5]
DNL_FIRST_DNL = {1: F(-1, 25), 2: F(11, 25), 3: F(-1, 25), 4: F(-1, 25), 5: F(-7, 25),
                 6: F(-1, 25)}
DNL_FIRST_INL = {1: 0, 2: F(-1, 25), 3: F(2, 5), 4: F(9, 25), 5: F(8, 25), 6: F(1, 25), 7: 0}

DNL_LAST = [2, 4, 3, 4, 4, 6, 4, 5]
DNL_LAST_DNL = {1: F(-1, 25), 2: F(-7, 25), 3: F(-1, 25), 4: F(-1, 25), 5: F(11, 25),
                6: F(-1, 25)}
DNL_LAST_INL = {1: 0, 2: F(-1, 25), 3: F(-8, 25), 4: F(-9, 25), 5: F(-2, 5), 6: F(1, 25),
                7: 0}

# INL excursions of -3/4 and +1/2 LSB in both orders, W = 4
INL_FIRST = [3, 1, 7, 6, 2, 4, 4, 9]
INL_FIRST_DNL = {1: F(-3, 4), 2: F(3, 4), 3: F(1, 2), 4: F(-1, 2), 5: 0, 6: 0}
INL_FIRST_INL = {1: 0, 2: F(-3, 4), 3: 0, 4: F(1, 2), 5: 0, 6: 0, 7: 0}

INL_LAST = [3, 6, 2, 1, 7, 4, 4, 9]
INL_LAST_DNL = {1: F(1, 2), 2: F(-1, 2), 3: F(-3, 4), 4: F(3, 4), 5: 0, 6: 0}
INL_LAST_INL = {1: 0, 2: F(1, 2), 3: 0, 4: F(-3, 4), 5: 0, 6: 0, 7: 0}

# Transfer, its DNL and INL, and the largest of each as (code, size)
TRANSFERS = {
    "wide":      (WIDE, WIDE_DNL, WIDE_INL, (3, F(1)), (4, F(3, 5))),
    "missing":   (MISSING, MISSING_DNL, MISSING_INL, (3, F(1)), (3, F(3, 4))),
    "dnl first": (DNL_FIRST, DNL_FIRST_DNL, DNL_FIRST_INL, (2, F(11, 25)), (3, F(2, 5))),
    "dnl last":  (DNL_LAST, DNL_LAST_DNL, DNL_LAST_INL, (5, F(11, 25)), (5, F(2, 5))),
    "inl first": (INL_FIRST, INL_FIRST_DNL, INL_FIRST_INL, (1, F(3, 4)), (2, F(3, 4))),
    "inl last":  (INL_LAST, INL_LAST_DNL, INL_LAST_INL, (3, F(3, 4)), (4, F(3, 4))),
}


def run_command(*arguments, signoff_dir=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", "lysro.checks.conversion",
                           *map(str, arguments)], cwd=TESTS.parent, env=environment,
                          capture_output=True, text=True, timeout=60)


def printed(run):
    lines = run.stdout.splitlines()
    matches = [FIGURE.fullmatch(line) for line in lines]
    assert all(matches), run.stdout
    return {match["name"]: match["value"] for match in matches}


# ------------------------------------------------------------------------------
# Histogram and missing codes
# ------------------------------------------------------------------------------

def test_histogram_counts_each_code():
    assert histogram(ramp(MISSING), bits=3) == MISSING
    assert histogram([5, 0, 5, 7], bits=3) == [1, 0, 0, 0, 0, 2, 0, 1]


def test_histogram_refuses_a_code_out_of_range():
    with pytest.raises(ConversionError, match="outside 0 to 7"):
        histogram([3, 8], bits=3)


@pytest.mark.parametrize("hits, missing", [
    (IDEAL, 0), (MISSING, 1), ([0, 4, 4, 4, 4, 4, 4, 4], 1), ([0, 4, 0, 4, 4, 4, 4, 0], 3)])
def test_missing_codes_count_the_end_codes(hits, missing):
    assert missing_codes(hits) == missing


# ------------------------------------------------------------------------------
# DNL and INL
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("hits", [IDEAL, [1, 4, 4, 4, 4, 4, 4, 30], [0, 3, 3, 3, 3, 3, 3, 0]])
def test_ideal_transfer(hits):
    assert dnl(hits) == dict.fromkeys(range(1, 7), 0)
    assert inl(hits) == dict.fromkeys(range(1, 8), 0)
    assert largest(dnl(hits)) == (1, 0)


def test_ideal_transfer_figures():
    results = figures(ramp(IDEAL), bits=3)
    assert results == {"conversions": 33, "missing_codes": 0, "dnl_lsb": 0, "dnl_code": 1,
                       "inl_lsb": 0, "inl_code": 1}


@pytest.mark.parametrize("name", TRANSFERS)
def test_transfer(name):
    hits, expected_dnl, expected_inl, dnl_pick, inl_pick = TRANSFERS[name]
    assert dnl(hits) == expected_dnl
    assert inl(hits) == expected_inl
    assert largest(dnl(hits)) == dnl_pick
    assert largest(inl(hits)) == inl_pick


def test_inl_is_the_running_sum_of_dnl():
    for hits, *_ in TRANSFERS.values():
        errors = dnl(hits)
        assert inl(hits) == {code: sum(errors[inner] for inner in range(1, code))
                             for code in range(1, 8)}


def test_missing_code_figures():
    results = figures(ramp(MISSING), bits=3)
    assert results["missing_codes"] == 1
    assert dnl(MISSING)[3] == -1
    assert (results["dnl_code"], results["dnl_lsb"]) == (3, 1)


def test_largest_takes_neither_the_first_nor_the_last():
    errors = {1: F(1, 10), 2: F(-1, 5), 3: F(3, 10), 4: F(-2, 5), 5: F(1, 5), 6: F(-1, 10)}
    assert largest(errors) == (4, F(2, 5))


def test_zero_width_fails():
    with pytest.raises(ConversionError, match="width is zero"):
        dnl([20, 0, 0, 0, 0, 0, 0, 20])


def test_bits_under_two_fail():
    with pytest.raises(ConversionError, match="at least 2"):
        histogram([0, 1], bits=1)


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def test_case_rows_are_in_the_wrdata_layout():
    text = wrdata(rows([0, 0], [0, 1]))
    assert text == (" 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
                    " 1.22600000e-06  0.00000000e+00  1.22600000e-06  1.00000000e+00 \n")


def test_reader_keeps_the_marked_rows(tmp_path):
    codes, marks = sweep(WIDE)
    codes[0] = codes[-1] = 3
    path = write_codes(tmp_path, rows(codes, marks))
    assert read_codes(path, bits=3) == ramp(WIDE)


def test_reader_allows_small_offsets(tmp_path):
    table = rows(*sweep(IDEAL))
    table[10][1] += 0.008
    table[11][1] -= 0.008
    table[12][3] = 0.992
    table[1][3] = 0.008
    assert read_codes(write_codes(tmp_path, table), bits=3) == ramp(IDEAL)


def test_reader_leaves_unmarked_codes_alone(tmp_path):
    table = rows(*sweep(IDEAL))
    table[0][1] = 3.5
    table[-1][1] = 12.0
    assert read_codes(write_codes(tmp_path, table), bits=3) == ramp(IDEAL)


def test_long_sweep_reads_despite_rounded_times(tmp_path):
    # A frame whose multiples need more than nine digits, so the printed
    # steps of the late rows scatter by parts in 1e5
    step = 1.2263417e-6
    hits = [40] * 2**8
    path = write_codes(tmp_path, rows(*sweep(hits), step=step))
    assert read_codes(path) == ramp(hits)
    times = [float(line.split()[0]) for line in path.read_text().splitlines()]
    scatter = max(abs(later - earlier - step) for earlier, later in zip(times, times[1:]))
    assert scatter > 1e-5 * step


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["missing", "dnl first", "inl last"])
def test_command_prints_the_figures(tmp_path, name):
    hits, expected_dnl, expected_inl, dnl_pick, inl_pick = TRANSFERS[name]
    write_codes(tmp_path, rows(*sweep(hits)))
    run = run_command("--bits", 3, "--dir", tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""

    values = printed(run)
    assert tuple(values) == NAMES
    assert int(values["conversions"]) == sum(hits)
    assert int(values["missing_codes"]) == hits.count(0)
    assert int(values["dnl_code"]) == dnl_pick[0]
    assert int(values["inl_code"]) == inl_pick[0]
    assert float(values["dnl_lsb"]) == pytest.approx(float(dnl_pick[1]), rel=1e-6)
    assert float(values["inl_lsb"]) == pytest.approx(float(inl_pick[1]), rel=1e-6)


def test_command_reads_8_bits_by_default(tmp_path):
    # Code 200 takes the hits of code 201, so W stays 3
    hits = [5] + [3] * 254 + [4]
    hits[200], hits[201] = 6, 0
    write_codes(tmp_path, rows(*sweep(hits)))
    run = run_command("--dir", tmp_path)
    assert run.returncode == 0, run.stderr
    assert printed(run) == {"conversions": "771", "missing_codes": "1", "dnl_lsb": "1",
                            "dnl_code": "200", "inl_lsb": "1", "inl_code": "201"}


def test_command_takes_signoff_dir(tmp_path):
    write_codes(tmp_path, rows(*sweep(WIDE)))
    run = run_command("--bits", 3, signoff_dir=tmp_path)
    assert run.returncode == 0, run.stderr
    values = printed(run)
    assert (values["dnl_lsb"], values["dnl_code"]) == ("1", "3")
    assert (values["inl_lsb"], values["inl_code"]) == ("0.6", "4")


def test_dir_comes_before_signoff_dir(tmp_path):
    (tmp_path / "empty").mkdir()
    write_codes(tmp_path, rows(*sweep(IDEAL)), name="ramp.txt")
    run = run_command("--bits", 3, "--dir", tmp_path, "--file", "ramp.txt",
                      signoff_dir=tmp_path / "empty")
    assert run.returncode == 0, run.stderr
    assert printed(run)["conversions"] == "33"


# ------------------------------------------------------------------------------
# Inputs that fail
# ------------------------------------------------------------------------------

def good():
    return rows(*sweep(IDEAL))


def edited(edit):
    def build():
        table = good()
        edit(table)
        return wrdata(table)
    return build


def set_value(row, column, value):
    def edit(table):
        table[row][column] = value
    return edit


def shift_time(row, amount):
    def edit(table):
        table[row][0] += amount
        table[row][2] += amount
    return edit


def text_edit(change):
    def build():
        lines = wrdata(good()).splitlines(keepends=True)
        change(lines)
        return "".join(lines)
    return build


def three_numbers(lines):
    lines[5] = " ".join(lines[5].split()[:3]) + "\n"


def five_numbers(lines):
    lines[5] = lines[5].rstrip("\n") + " 0.00000000e+00 \n"


def word(lines):
    lines[5] = lines[5].replace(" 1.00000000e+00 \n", " high \n")


def skipped_frame(table):
    del table[20]


def equal_times(table):
    for row in table:
        row[0] = row[2] = 0.0


def split_marks(table):
    table[15][3] = 0


def no_marks(table):
    for row in table:
        row[3] = 0


# Case, how its file is written, with the bits, and a part of its failure line
FAILURES = {
    "missing file":          (None, 3, "no such file"),
    "empty file":            (lambda: "", 3, "holds no rows"),
    "blank lines":           (lambda: "\n  \n\n", 3, "holds no rows"),
    "three numbers":         (text_edit(three_numbers), 3, "line 6 holds 3 values, not 4"),
    "five numbers":          (text_edit(five_numbers), 3, "line 6 holds 5 values, not 4"),
    "word":                  (text_edit(word), 3, "not numbers"),
    "nan code":              (edited(set_value(10, 1, math.nan)), 3, "not finite"),
    "infinite time":         (edited(set_value(10, 0, math.inf)), 3, "not finite"),
    "skipped frame":         (edited(skipped_frame), 3, "off the step"),
    "uneven time":           (edited(shift_time(12, STEP / 2)), 3, "line 13 is off the step"),
    "equal times":           (edited(equal_times), 3, "do not rise"),
    "falling times":         (lambda: wrdata(good()[::-1]), 3, "do not rise"),
    "times disagree":        (edited(set_value(12, 2, 12.5 * STEP)), 3,
                              "line 13 holds two times"),
    "mark 0.5":              (edited(set_value(12, 3, 0.5)), 3, "mark 0.5, neither 0 nor 1"),
    "mark 0.98":             (edited(set_value(12, 3, 0.98)), 3, "mark 0.98, neither 0 nor 1"),
    "marks split":           (edited(split_marks), 3, "line 16 is unmarked between"),
    "no marks":              (edited(no_marks), 3, "no row"),
    "too few marked rows":   (lambda: wrdata(rows(*sweep([1, 1, 1, 1, 1, 1, 1, 0]))), 3,
                              "7 marked rows, fewer than the 8 codes"),
    "code 2.5":              (edited(set_value(12, 1, 2.5)), 3, "code 2.5, not an integer"),
    "code 3.02":             (edited(set_value(12, 1, 3.02)), 3, "code 3.02, not an integer"),
    "code 8":                (edited(set_value(12, 1, 8)), 3, "code 8, outside 0 to 7"),
    "code -1":               (edited(set_value(12, 1, -1)), 3, "code -1, outside 0 to 7"),
    "zero width":            (lambda: wrdata(rows(*sweep([20, 0, 0, 0, 0, 0, 0, 20]))), 3,
                              "width is zero"),
    "1 bit":                 (lambda: wrdata(good()), 1, "at least 2"),
}


@pytest.mark.parametrize("name", FAILURES)
def test_bad_input_fails(tmp_path, name):
    build, bits, part = FAILURES[name]
    if build is not None:
        (tmp_path / "codes.txt").write_text(build())
    run = run_command("--bits", bits, "--dir", tmp_path)
    assert run.returncode == 2, run.stdout + run.stderr
    assert not FIGURE.search(run.stdout), run.stdout
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert lines[0].startswith("CONVERSION FAIL: ")
    assert part in lines[0]


def test_no_folder_fails(tmp_path):
    run = run_command("--bits", 3)
    assert run.returncode == 2
    assert run.stdout == ""
    assert run.stderr == "CONVERSION FAIL: no --dir is given and SIGNOFF_DIR is not set\n"


def test_crash_fails(tmp_path, monkeypatch, capsys):
    def broken(hits):
        raise RuntimeError("no transitions")
    monkeypatch.setattr(conversion, "inl", broken)
    write_codes(tmp_path, good())
    assert conversion.main(["--bits", "3", "--dir", str(tmp_path)]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err == "CONVERSION FAIL: check stopped by RuntimeError (no transitions)\n"
