# ==============================================================================
# conversion_cases.py    Code files of a ramp, as the deck's wrdata writes them
# ==============================================================================

from pathlib import Path

STEP = 1.226e-6        # s, one conversion frame
LEAD = 3               # unmarked rows before and after the sweep


def ramp(hits):
    """Codes of a rising ramp that gives each code its number of hits."""
    return [code for code, count in enumerate(hits) for _ in range(count)]


def sweep(hits, lead=LEAD):
    """Codes and marks of a ramp between lead-in rows at the bottom code and
    lead-out rows at the top code."""
    codes = [0] * lead + ramp(hits) + [len(hits) - 1] * lead
    marks = [0] * lead + [1] * sum(hits) + [0] * lead
    return codes, marks


def rows(codes, marks, step=STEP):
    """Rows of time, code, time and mark, one for each frame."""
    return [[index * step, code, index * step, mark]
            for index, (code, mark) in enumerate(zip(codes, marks, strict=True))]


def wrdata(table):
    # ngspice prints each value as "% .8e" followed by a space
    return "".join("".join(f"{value: .8e} " for value in row) + "\n" for row in table)


def write_codes(folder, table, name="codes.txt"):
    path = Path(folder) / name
    path.write_text(wrdata(table))
    return path
