# ==============================================================================
# test_ngspice.py        Batch runner and result reader
# ==============================================================================

import stat

import pytest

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


def test_deck_names_the_corner():
    text = ngspice.deck(ngspice.Run("probe", "R1 a 0 1k", ("x",), ngspice.Corner("ss", -40)))
    lines = text.splitlines()
    assert lines[0] == "* probe"
    assert lines[1].startswith(".lib ") and lines[1].endswith("sky130.lib.spice ss")
    assert lines[2] == ".temp -40"
    assert lines[-1] == ".end"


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
