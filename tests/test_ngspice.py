# ==============================================================================
# test_ngspice.py        Batch runner and result reader
# ==============================================================================

import stat
from pathlib import Path

import pytest
from conftest import ROOT

from lysro import ngspice
from lysro.ngspice import SpiceError

GOOD = """\
Circuit: * sizer run
No. of Data Rows : 10013
t_fall              =  1.597071e-09
q_gate              = -6.026830e-15 from=  0.00000e+00 to=  2.00000e-10
c_gate = 6.02683e-15
Note: Simulation executed from .control section
"""


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def test_parse_reads_named_figures():
    values = ngspice.parse(GOOD, ("t_fall", "c_gate", "q_gate"))
    assert values == {"t_fall": 1.597071e-09, "c_gate": 6.02683e-15, "q_gate": -6.02683e-15}


def test_parse_ignores_other_lines():
    assert ngspice.parse(GOOD, ("c_gate",)) == {"c_gate": 6.02683e-15}


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("c_gate = 6.02683e-15\n", ""), "no value for c_gate"),
    (GOOD.replace("c_gate = 6.02683e-15", "c_gate = 6.0x"), "cannot read 'c_gate'"),
    (GOOD.replace("c_gate = 6.02683e-15", "c_gate ="), "cannot read 'c_gate'"),
    (GOOD.replace("c_gate = 6.02683e-15", "c_gate = nan"), "'c_gate' is nan"),
    (GOOD.replace("c_gate = 6.02683e-15", "c_gate = inf"), "'c_gate' is inf"),
    (GOOD + "c_gate = 7e-15\n", "printed twice"),
    (GOOD + " meas tran t50 when v(d)=0.5 fall=1 failed!\n", "failed"),
    (GOOD + "Error: measure  t50  when(WHEN) : out of interval\n", "out of interval"),
    (GOOD + "doAnalyses: TRAN:  Timestep too small; time = 1e-10\n", "Timestep too small"),
    ("", "no value for c_gate"),
])
def test_parse_refuses(text, message):
    with pytest.raises(SpiceError, match=message):
        ngspice.parse(text, ("c_gate",))


# ------------------------------------------------------------------------------
# Kit and corners
# ------------------------------------------------------------------------------

def test_unknown_kit(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(SpiceError, match="model library is missing"):
        ngspice.library()


def test_no_kit_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SpiceError, match="PDK_ROOT"):
        ngspice.library()


def test_unknown_process():
    with pytest.raises(SpiceError, match="unknown process"):
        ngspice.Corner("nokit")


@pytest.mark.parametrize("fields, message", [
    ({"res": "typical"}, "unknown resistor corner 'typical'"),
    ({"cap": "HIGH"},    "unknown capacitor corner 'HIGH'"),
])
def test_unknown_passive_corner(fields, message):
    with pytest.raises(SpiceError, match=message):
        ngspice.Corner("tt", 27, **fields)


def test_deck_names_the_corner():
    corner = ngspice.Corner("ss", -40, res="high", cap="low")
    lines = ngspice.deck(ngspice.Run("probe", "R1 a 0 1k", ("x",), corner)).splitlines()
    includes = [line.split()[1] for line in lines if line.startswith(".include ")]
    assert lines[0] == "* probe"
    assert ".param corner_factor=1" in lines
    assert [Path(path).name for path in includes] == [
        "parameters_fet_ss.spice", "parameters_res_high.spice", "parameters_cap_low.spice",
        "models_global.spice", "models_fet.spice", "models_bjt.spice", "models_diodes.spice",
        "models_resistors.spice", "models_capacitors.spice", "ss.spice",
        "specialized_cells.spice", "res_high__cap_low.spice", "res_high__cap_low__lin.spice"]
    assert all(Path(path).is_file() for path in includes)
    assert ".temp -40" in lines
    assert lines[-1] == ".end"


def test_deck_names_a_missing_kit_file(tmp_path, monkeypatch):
    # A copy of the kit's file names, short of one
    kit = tmp_path / "sky130A" / "libs.tech" / "combined"
    for path in ngspice.models(ngspice.TT):
        copy = kit / path.relative_to(ngspice.library().parent)
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.write_text("")
    (kit / "sky130.lib.spice").write_text("")
    (kit / "rescap" / "res_typical__cap_typical__lin.spice").unlink()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "sky130A")

    with pytest.raises(SpiceError, match="missing: .*res_typical__cap_typical__lin.spice"):
        ngspice.deck(ngspice.Run("probe", "R1 a 0 1k", ("x",)))


def _lib_deck(job):
    """The deck as written before, with the kit's own .lib section."""
    return "\n".join([f"* {job.name}", f".lib {ngspice.library()} {job.corner.process}",
                      f".temp {job.corner.temp:g}", job.body.strip(), ".end", ""])


@pytest.mark.parametrize("device", [
    "XN0 VDD VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15",
    "X0 VDD VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l=10",
])
def test_deck_matches_the_kit_lib_section(tmp_path, monkeypatch, device):
    body = "\n".join(["Vdd VDD 0 1.8", "Vss VSS 0 0", device,
                      ".control", "op", "let current = -i(Vdd)", "print current", ".endc"])
    job = ngspice.Run("device", body, ("current",))
    included = ngspice.run(job, tmp_path / "include")["current"]
    monkeypatch.setattr(ngspice, "deck", _lib_deck)
    library = ngspice.run(job, tmp_path / "lib")["current"]

    assert "\n.lib " in (tmp_path / "lib" / "device" / "run.sp").read_text()
    assert included > 0
    assert included == pytest.approx(library, rel=1e-6)


# ------------------------------------------------------------------------------
# Project corners
# ------------------------------------------------------------------------------

ENTRY = """\
[[corner]]
name    = "{name}"
process = "ss"
vdd     = 1.62
temp    = -40
res     = "high"
cap     = "high"
"""


def test_project_corners_of_the_oscillator():
    corners = ngspice.project_corners(ROOT / "signoff" / "rosc.limits.toml")
    assert list(corners)[:2] == ["tt", "ss_cold"]
    assert len(corners) == 9
    assert corners["tt"] == (ngspice.TT, 1.8)
    assert corners["ss_cold"] == (ngspice.Corner("ss", -40, "high", "high"), 1.62)
    assert corners["fs_hot"] == (ngspice.Corner("fs", 125, "low", "low"), 1.62)


def test_project_corners_keep_their_order(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("\n".join(ENTRY.format(name=name) for name in ("b", "c", "a")))
    assert list(ngspice.project_corners(path)) == ["b", "c", "a"]


@pytest.mark.parametrize("text, message", [
    (ENTRY.format(name="x").replace("vdd     = 1.62", "vdd = "), "not valid TOML"),
    ('kind = "analog"\n',                                    r"no \[\[corner\]\] entries"),
    ('corner = []\n',                                        r"no \[\[corner\]\] entries"),
    (ENTRY.format(name="x").replace("temp    = -40\n", ""),   "corner 1: no temp"),
    (ENTRY.format(name="x") + ENTRY.format(name="x"),        r"corner 2 \('x'\): .*used twice"),
    (ENTRY.format(name="x").replace('"ss"', '"nokit"'),      "unknown process corner 'nokit'"),
    (ENTRY.format(name="x").replace('res     = "high"', 'res = "hot"'),
     "unknown resistor corner 'hot'"),
    (ENTRY.format(name="x").replace("1.62", '"1.62"'),       "vdd is not a number"),
])
def test_project_corners_refuse(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SpiceError, match=message):
        ngspice.project_corners(path)


def test_project_corners_need_the_file(tmp_path):
    with pytest.raises(SpiceError, match="cannot read the limits file"):
        ngspice.project_corners(tmp_path / "absent.toml")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def _fake(tmp_path, script):
    path = tmp_path / "fake-ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


def test_run_in_own_folder_on_one_thread(tmp_path):
    fake = _fake(tmp_path, "echo 'x = 2.5'\n")
    values = ngspice.run(ngspice.Run("one", "R1 a 0 1k", ("x",)), tmp_path / "runs", fake)
    assert values == {"x": 2.5}
    folder = tmp_path / "runs" / "one"
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()
    assert (folder / "run.sp").read_text().startswith("* one\n")
    assert "x = 2.5" in (folder / "run.log").read_text()


def test_run_fails_on_exit_status(tmp_path):
    fake = _fake(tmp_path, "echo 'x = 2.5'\nexit 1\n")
    with pytest.raises(SpiceError, match="exit status 1"):
        ngspice.run(ngspice.Run("one", "R1 a 0 1k", ("x",)), tmp_path, fake)


def test_run_fails_without_ngspice(tmp_path):
    with pytest.raises(SpiceError, match="not installed"):
        ngspice.run(ngspice.Run("one", "R1 a 0 1k", ("x",)), tmp_path,
                    str(tmp_path / "absent-ngspice"))


def test_run_all_refuses_shared_folders(tmp_path):
    job = ngspice.Run("same", "R1 a 0 1k", ("x",))
    with pytest.raises(SpiceError, match="share one folder"):
        ngspice.run_all([job, job], tmp_path)


def test_run_all_raises_the_first_failure(tmp_path):
    fake = _fake(tmp_path, "grep -q bad run.sp && exit 3\necho 'x = 1'\n")
    jobs = [ngspice.Run("good", "* fine", ("x",)), ngspice.Run("worse", "* bad", ("x",))]
    with pytest.raises(SpiceError, match="exit status 3"):
        ngspice.run_all(jobs, tmp_path / "runs", executable=fake)


def test_real_divider(tmp_path):
    body = "\n".join(["V1 a 0 1.8", "R1 a b 1k", "R2 b 0 2k", ".control", "op",
                      "let vb = v(b)", "print vb", ".endc"])
    values = ngspice.run(ngspice.Run("divider", body, ("vb",)), tmp_path)
    assert values["vb"] == pytest.approx(1.2, rel=1e-6)
