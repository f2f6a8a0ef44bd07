# ==============================================================================
# test_drift.py          Supply benches with the xhigh_po body drift
# ==============================================================================

import re
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT

from cases.drift_cases import (CELLS, LENGTH, body_ohms, figures, run_log, write_limits,
                               write_nominal, write_run)
from lysro import drift, ngspice, regulator
from lysro.drift import DriftError, EndCorner, Row
from lysro.passives import resistance

KIT    = ngspice.library().parent / "continuous"
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"

END_CORNERS = ["ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold",
               "fs_hot"]


def run_command(*arguments):
    return subprocess.run([sys.executable, "-m", "lysro.drift", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

NETLIST = """\
* lysro_part: two sky130_fd_pr__res_xhigh_po bars
.subckt lysro_part VIN VSS A B
X4 a b VSS sky130_fd_pr__res_xhigh_po_1p41 l=11.08
X5 b c VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.5 mult=1
X6 c d VSS sky130_fd_pr__res_high_po_0p35 l=13.5
X7 d VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=1
.ends lysro_part
"""


def test_scale_netlist_against_hand_lengths():
    # (11.08 - 0.0592) 0.765 + 0.0592 and (13.5 - 0.0592) 0.765 + 0.0592
    text, count = drift.scale_netlist(NETLIST, 0.765)
    assert count == 2
    before, after = NETLIST.splitlines(), text.splitlines()
    assert len(after) == len(before)
    assert after[2] == "X4 a b VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.49011"
    assert after[3] == "X5 b c VSS sky130_fd_pr__res_xhigh_po_0p35 l=10.3414 mult=1"
    for index in (0, 1, 4, 5, 6):
        assert after[index] == before[index]

    lengths = [float(value) for value in re.findall(r"xhigh_po_\w+ l=(\S+)", text)]
    assert lengths == pytest.approx([8.490112, 10.341412], rel=1e-5)


def test_scale_netlist_of_the_netlister_form():
    line = "XRT1 SENSE DT1 VSS sky130_fd_pr__res_xhigh_po W=1.41 L=11.08"
    text, count = drift.scale_netlist(line, 1.1817)
    [length] = re.fullmatch(r"XRT1 SENSE DT1 VSS sky130_fd_pr__res_xhigh_po W=1\.41 L=(\S+)\n",
                            text).groups()
    assert count == 1
    assert float(length) == pytest.approx((11.08 - 0.0592) * 1.1817 + 0.0592, rel=1e-5)


def test_unit_factor_leaves_the_netlist():
    assert drift.scale_netlist(NETLIST, 1.0) == (NETLIST, 2)


@pytest.mark.parametrize("line, message", [
    ("X8 e f VSS sky130_fd_pr__res_xhigh_po_1p41 w=1.41", "without a length"),
    ("X8 e f VSS sky130_fd_pr__res_xhigh_po_1p41\n+ l=11.08", "without a length"),
    ("X8 e f VSS sky130_fd_pr__res_xhigh_po_1p41 l=11.o8", "gives the length '11.o8'"),
    ("X8 e f VSS sky130_fd_pr__res_xhigh_po_1p41 l=nan", "no longer than the body trim"),
    ("X8 e f VSS sky130_fd_pr__res_xhigh_po_1p41 l=0.05", "no longer than the body trim"),
])
def test_unreadable_bar_fails(line, message):
    with pytest.raises(DriftError, match=message):
        drift.scale_netlist(NETLIST + line + "\n", 0.765)


def test_netlist_without_a_bar_fails():
    netlist = "".join(line + "\n" for line in NETLIST.splitlines() if "xhigh_po_" not in line)
    assert "sky130_fd_pr__res_high_po_0p35" in netlist
    with pytest.raises(DriftError, match="holds no xhigh_po resistor"):
        drift.scale_netlist(netlist, 0.765)


# ------------------------------------------------------------------------------
# Drift factor against the kit
# ------------------------------------------------------------------------------

def xhigh_po_subckt():
    text = (KIT / "models_resistors.spice").read_text()
    [block] = re.findall(r"^\.subckt\s+sky130_fd_pr__res_xhigh_po\s.*?"
                         r"^\.ends\s+sky130_fd_pr__res_xhigh_po\s*$", text, re.M | re.S)
    return block


def kit_sheet(res):
    text = (KIT / f"parameters_res_{ngspice.PARAMETER_NAMES[res]}.spice").read_text()
    [(base, step)] = re.findall(rf"^\.param\s+sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*"
                                rf"\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}",
                                text, re.M)
    return float(base) + float(step)


def test_drift_constants_are_the_kit_model():
    [(base, sign, sheet, tc2, tnom)] = re.findall(
        rf"^\.model\s+resbody\s+r\s+tc1\s*=\s*\{{\s*({NUMBER})\s*([-+])\s*({NUMBER})\s*\*\s*"
        rf"sw_sky130_fd_pr__res_xhigh_po_rs\s*\}}\s+tc2\s*=\s*({NUMBER})\s+tnom\s*=\s*({NUMBER})",
        xhigh_po_subckt(), re.M)
    assert regulator.TC1_BASE == float(base)
    assert regulator.TC1_SHEET == float(sign + sheet)
    assert regulator.TC2 == float(tc2)
    assert regulator.TNOM == float(tnom)


def test_sheet_values_are_the_kit_corners():
    # The kit's corner sections set corner_factor to 1
    assert ".param corner_factor=1" in ngspice.SWITCHES
    assert set(regulator.SHEET) == set(ngspice.PASSIVES)
    for res, sheet in regulator.SHEET.items():
        assert sheet == kit_sheet(res), res


def test_length_trim_is_the_kit_leff():
    [trim] = re.findall(rf"\bleff\s*=\s*\{{\s*l\s*-\s*({NUMBER})\s*\}}", xhigh_po_subckt())
    assert drift.LENGTH_TRIM == float(trim)


@pytest.mark.parametrize("temp, res, factor", [(-40.0, "high", 1.1817), (125.0, "high", 0.7650)])
def test_drift_against_hand_values(temp, res, factor):
    assert regulator.resistor_drift(temp, res) == pytest.approx(factor, abs=1e-4)
    assert EndCorner("end", temp, res, res).factor == regulator.resistor_drift(temp, res)


# A long bar, so that the heads, which ngspice does drift, stay under 0.1 %
@pytest.mark.parametrize("temp", [-40.0, 125.0])
def test_scaled_bar_reads_the_factor(tmp_path, temp):
    corner = ngspice.Corner("tt", temp, "high", "high")
    factor = regulator.resistor_drift(temp, "high")
    nominal = resistance(1, 1.41, 200.0, corner, tmp_path / "nominal")
    scaled = resistance(1, 1.41, drift.scaled_length(200.0, factor), corner, tmp_path / "scaled")
    assert scaled / nominal == pytest.approx(factor, rel=5e-3)


def test_premise_holds_at_the_end_corners(tmp_path):
    readings = drift.check_premise(drift.end_corners(), tmp_path)
    assert sorted(readings) == [(-40, "high", "high"), (-40, "low", "low"),
                                (125, "high", "high"), (125, "low", "low")]
    for res in ("high", "low"):
        cold, hot = readings[-40, res, res], readings[125, res, res]
        assert hot / cold == pytest.approx(1.0, abs=drift.PREMISE_EQUAL)


def test_premise_fails_on_a_drifting_bar(tmp_path, monkeypatch):
    def drifting(units, width, length, corner, folder):
        return 30e3 * regulator.resistor_drift(corner.temp, corner.res)
    monkeypatch.setattr(drift, "resistance", drifting)
    with pytest.raises(DriftError, match="ngspice applies its drift"):
        drift.check_premise(drift.end_corners(), tmp_path)


# ------------------------------------------------------------------------------
# Specification
# ------------------------------------------------------------------------------

def test_end_corners_are_the_coldest_and_hottest():
    corners = drift.end_corners()
    assert [corner.name for corner in corners] == END_CORNERS
    limits = tomllib.loads(drift.CONFIGS[0].read_text())["corner"]
    temps = [corner["temp"] for corner in limits]
    assert {corner.temp for corner in corners} == {min(temps), max(temps)} == {-40, 125}
    assert {(corner.name, corner.res, corner.cap) for corner in corners} == \
        {(corner["name"], corner["res"], corner["cap"]) for corner in limits
         if corner["name"] in END_CORNERS}


def test_one_temperature_fails(tmp_path):
    path = write_limits(tmp_path / "limits.toml", [("tt", 27), ("tt_again", 27)])
    with pytest.raises(DriftError, match="one temperature only"):
        drift.end_corners(configs=(path,))


def test_no_corner_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "x"\nfigure = "osc.freq_mhz"\n')
    with pytest.raises(DriftError, match="names no corner"):
        drift.end_corners(configs=(path,))
    with pytest.raises(DriftError, match="cannot read"):
        drift.end_corners(configs=(tmp_path / "none.toml",))


def test_rows_of_the_osc_bench():
    found = {row.name: row for row in drift.rows(("osc",))}
    assert set(found) == {"freq_tt", "freq_corners", "supply_current"}
    assert (found["freq_corners"].minimum, found["freq_corners"].maximum) == (120, 450)
    assert found["freq_tt"].corners == ("tt",)
    assert found["supply_current"].stretch and not found["freq_corners"].stretch


# The mc bench is read by sample rows alone, which the study leaves out
@pytest.mark.parametrize("benches", [("osc", "mc"), ("osc", "nobench")])
def test_bench_without_a_row_fails(benches):
    with pytest.raises(DriftError, match=f"no row of the specification reads the {benches[1]}"):
        drift.rows(benches)


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

MIN_ROW = Row("loop_pm", "loop", "pm_deg", 45.0, None, None, False)
MAX_ROW = Row("line_dfreq", "line", "dfreq_pct", None, 1.0, None, False)
HAIR    = 1e-9


@pytest.mark.parametrize("row, value, holds", [
    (MIN_ROW, 45.0 * (1 + HAIR), True),
    (MIN_ROW, 45.0 * (1 - HAIR), False),
    (MIN_ROW, 45.0, True),
    (MAX_ROW, 1.0 * (1 - HAIR), True),
    (MAX_ROW, 1.0 * (1 + HAIR), False),
    (MAX_ROW, 1.0, True),
])
def test_row_just_past_its_limit(row, value, holds):
    assert row.holds(value) is holds


def test_row_applies_at_its_own_corners():
    row = Row("line_dfreq_vin_low", "line", "dfreq_pct", None, 1.0, ("ss_cold", "fs_hot"), False)
    assert row.applies("ss_cold") and row.applies("fs_hot")
    assert not row.applies("ss_hot")
    assert MAX_ROW.applies("ss_hot")


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

COLD = EndCorner("ss_cold", -40, "high", "high")
HOT  = EndCorner("ss_hot", 125, "high", "high")

GATING  = Row("freq_corners", "osc", "freq_mhz", 120.0, 450.0, None, False)
STRETCH = Row("supply_current", "osc", "iin_ua", None, 200.0, None, True)
AT_HOT  = Row("loop_pm", "loop", "pm_deg", 45.0, None, ("ss_hot",), False)

BEFORE = {("osc", "ss_cold"): {"freq_mhz": 131.0, "iin_ua": 190.0},
          ("osc", "ss_hot"):  {"freq_mhz": 160.0, "iin_ua": 150.0},
          ("loop", "ss_hot"): {"pm_deg": 52.0}}
AFTER  = {("osc", "ss_cold"): {"freq_mhz": 118.0, "iin_ua": 210.0},
          ("osc", "ss_hot"):  {"freq_mhz": 140.0, "iin_ua": 160.0},
          ("loop", "ss_hot"): {"pm_deg": 47.0}}


def table_rows(lines):
    return {tuple(cell.strip() for cell in line.strip("|").split("|")[:2]):
            [cell.strip() for cell in line.strip("|").split("|")[2:]]
            for line in lines[2:]}


def test_report_lists_gating_misses_only():
    lines, missed = drift.report([COLD, HOT], [GATING, STRETCH, AT_HOT], BEFORE, AFTER)
    assert missed == [(GATING, COLD, 118.0)]

    found = table_rows(lines)
    assert set(found) == {("freq_corners", "ss_cold"), ("freq_corners", "ss_hot"),
                          ("supply_current", "ss_cold"), ("supply_current", "ss_hot"),
                          ("loop_pm", "ss_hot")}
    assert found["freq_corners", "ss_cold"] == ["1.1817", "131", "118",
                                                "at least 120 and at most 450", "missed"]
    assert found["supply_current", "ss_cold"] == ["1.1817", "190", "210", "at most 200",
                                                  "missed (stretch)"]
    assert found["supply_current", "ss_hot"][-1] == "met (stretch)"
    assert found["loop_pm", "ss_hot"] == ["0.7650", "52", "47", "at least 45", "met"]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["run.sp", "cells.spice", "run.log"])
def test_nominal_folder_missing_a_file_fails(tmp_path, name):
    names = [corner.name for corner in drift.end_corners()]
    write_nominal(tmp_path / "nominal", "osc", names)
    (tmp_path / "nominal" / "spec" / "osc" / names[-1] / name).unlink()
    with pytest.raises(DriftError, match=f"osc at {names[-1]} has no {re.escape(name)}"):
        drift.study(tmp_path / "nominal", tmp_path / "drift", ("osc",), 1)
    assert not (tmp_path / "drift").exists()


@pytest.mark.parametrize("text, message", [
    ("freq_mhz = 1.5e+02\niin_ua = 6.4e+01\n", None),
    ("freq_mhz = abc\niin_ua = 6.4e+01\n", "cannot read 'freq_mhz'"),
    ("freq_mhz =\niin_ua = 6.4e+01\n", "cannot read 'freq_mhz'"),
    ("iin_ua = 6.4e+01\n", "no value for freq_mhz"),
    ("freq_mhz = nan\niin_ua = 6.4e+01\n", "'freq_mhz' is nan"),
    ("Error: measure t_last failed\nfreq_mhz = 1.5e+02\niin_ua = 6.4e+01\n", "line 1"),
])
def test_figures_of_a_log(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    if message is None:
        assert drift.figures_of(log, ("freq_mhz", "iin_ua"), "osc") == {"freq_mhz": 150.0,
                                                                       "iin_ua": 64.0}
    else:
        with pytest.raises(DriftError, match=message):
            drift.figures_of(log, ("freq_mhz", "iin_ua"), "osc")


def test_figures_of_a_missing_log_fails(tmp_path):
    with pytest.raises(DriftError, match="cannot read"):
        drift.figures_of(tmp_path / "run.log", ("freq_mhz",), "osc")


def test_rerun_scales_a_copy(tmp_path):
    source = write_run(tmp_path / "nominal")
    assert drift.figures_of(source / "run.log", ("freq_mhz", "iin_ua"), "nominal") == \
        pytest.approx(figures(LENGTH), rel=1e-6)

    target = tmp_path / "drifted"
    target.mkdir()
    (target / "stale.log").write_text("")
    assert drift.rerun(source, target, 0.765) == 1
    drifted = drift.figures_of(target / "run.log", ("freq_mhz", "iin_ua"), "drifted")
    assert drifted["freq_mhz"] == pytest.approx(body_ohms(LENGTH) * 0.765 / 100, rel=1e-5)
    assert drifted["iin_ua"] == pytest.approx(1e6 / (body_ohms(LENGTH) * 0.765), rel=1e-5)
    assert not (target / "stale.log").exists()
    assert (source / "cells.spice").read_text() == CELLS


def test_rerun_that_ngspice_stops_fails(tmp_path):
    source = write_run(tmp_path / "nominal", log=False)
    (source / "run.log").write_text(run_log(figures(LENGTH)))
    deck = source / "run.sp"
    deck.write_text(deck.read_text().replace(".include cells.spice", ".include none.spice"))
    with pytest.raises(DriftError, match="ngspice stopped with status 1"):
        drift.rerun(source, tmp_path / "drifted", 0.765)


def test_study_on_stand_in_runs(tmp_path):
    corners = drift.end_corners()
    nominal = write_nominal(tmp_path / "nominal", "osc", [corner.name for corner in corners])
    found, table, before, after = drift.study(nominal, tmp_path / "drift", ("osc",), 2)

    assert found == corners
    assert {row.name for row in table} == {"freq_tt", "freq_corners", "supply_current"}
    for corner in corners:
        hand = figures(LENGTH)
        assert before["osc", corner.name] == pytest.approx(hand, rel=1e-6)
        assert after["osc", corner.name]["freq_mhz"] == pytest.approx(
            hand["freq_mhz"] * corner.factor, rel=1e-5)
        assert after["osc", corner.name]["iin_ua"] == pytest.approx(
            hand["iin_ua"] / corner.factor, rel=1e-5)
        assert (nominal / "spec" / "osc" / corner.name / "cells.spice").read_text() == CELLS
    assert (tmp_path / "drift" / "repeat" / "osc" / corners[0].name / "cells.spice").read_text() \
        == CELLS


def test_study_that_does_not_repeat_signoff_fails(tmp_path):
    corners = [corner.name for corner in drift.end_corners()]
    nominal = write_nominal(tmp_path / "nominal", "osc", corners)
    hand = figures(LENGTH)
    log = nominal / "spec" / "osc" / corners[0] / "run.log"
    log.write_text(run_log({"freq_mhz": hand["freq_mhz"] * 1.001, "iin_ua": hand["iin_ua"]}))
    with pytest.raises(DriftError, match=f"osc at {corners[0]} gives freq_mhz = .* run again"):
        drift.study(nominal, tmp_path / "drift", ("osc",), 2)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_corners_command():
    run = run_command("--corners")
    assert run.returncode == 0, run.stderr
    assert run.stdout == ",".join(END_CORNERS) + "\n"


def test_command_without_a_nominal_run_fails():
    run = run_command()
    assert run.returncode == 2, run.stdout + run.stderr
    assert run.stdout == "DRIFT FAIL: no nominal run is given\n"


def test_command_on_a_missing_nominal_folder_fails(tmp_path):
    run = run_command(tmp_path / "nominal", "--out", tmp_path / "drift")
    assert run.returncode == 2, run.stdout + run.stderr
    lines = run.stdout.splitlines()
    assert [line for line in lines if line.startswith("DRIFT")] == [lines[-1]]
    assert lines[-1].startswith("DRIFT FAIL: the nominal run of osc at ss_cold has no run.sp")
    assert all(line.startswith("premise: ") for line in lines[:-1])


def test_command_stopped_by_a_crash_fails(monkeypatch, capsys):
    # A crash must exit 2, apart from the 1 of a missed row
    def crash():
        raise KeyError("temp")

    monkeypatch.setattr(drift, "end_corners", crash)
    assert drift.main(["--corners"]) == 2
    assert capsys.readouterr().out == "DRIFT FAIL: check stopped by KeyError ('temp')\n"
