# ==============================================================================
# test_budget.py         Core-minutes of the benches and fault reruns
# ==============================================================================

import pytest

from lysro.checks import budget


def _log(folder, *seconds, text=None):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"Total analysis time (seconds) = {value}" for value in seconds]
    (folder / "run.log").write_text(text if text is not None else "\n".join(lines) + "\n")


@pytest.fixture
def run(tmp_path):
    """A run of two benches and one fault's reruns, 2.0, 0.5 and 1.5 minutes."""
    _log(tmp_path / "spec" / "osc" / "tt", 30.0)
    _log(tmp_path / "spec" / "osc" / "ss_cold", 90.0)
    _log(tmp_path / "spec" / "line" / "tt", 10.0, 10.0, 10.0)
    _log(tmp_path / "faults" / "pass_w_cut" / "run" / "spec" / "line" / "tt", 90.0)
    (tmp_path / "faults" / "divider_open").mkdir(parents=True)
    return tmp_path


def test_sums_against_hand_figures(run):
    rows, total = budget.table(run)
    assert rows == [("line", 1, pytest.approx(0.5)), ("osc", 2, pytest.approx(2.0)),
                    ("fault pass_w_cut", 1, pytest.approx(1.5))]
    assert total == pytest.approx(4.0)


@pytest.mark.parametrize("seconds, state", [(89.99 * 60, "within"), (90.01 * 60, "over")])
def test_budget_edge(tmp_path, capsys, seconds, state):
    _log(tmp_path / "spec" / "mc" / "ss_cold_sample_1", seconds / 2)
    _log(tmp_path / "spec" / "mc" / "ss_cold_sample_2", seconds / 2)
    assert budget.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith(f"BUDGET: {seconds / 60:.1f} "
                                                               f"core-minutes, {state} the 90")


@pytest.mark.parametrize("text", ["", "Total analysis time (seconds) = fast\n",
                                  "Total analysis time (seconds) = -1\n"])
def test_log_without_a_time_fails(run, capsys, text):
    _log(run / "spec" / "osc" / "ff_hot", text=text)
    assert budget.main([str(run)]) == 1
    assert "BUDGET FAIL" in capsys.readouterr().out


def test_missing_run_fails(tmp_path, capsys):
    assert budget.main([str(tmp_path / "nothing")]) == 1
    assert "BUDGET FAIL: no bench runs" in capsys.readouterr().out


def test_bench_without_logs_fails(run, capsys):
    (run / "spec" / "psrr").mkdir()
    assert budget.main([str(run)]) == 1
    assert "psrr has no run logs" in capsys.readouterr().out


def test_two_runs_add_up(run, tmp_path, capsys):
    adc = tmp_path / "adc"
    _log(adc / "spec" / "conversion" / "tt", 540.0)
    assert budget.main([str(run), str(adc)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert any(line.split()[:3] == ["conversion", "1", "runs"] and line.split()[-1] == "9.0"
               for line in printed)
    assert printed[-1].startswith("BUDGET: 13.0 core-minutes, within the 90")


def test_second_run_missing_fails(run, tmp_path, capsys):
    assert budget.main([str(run), str(tmp_path / "adc")]) == 1
    assert "BUDGET FAIL: no bench runs" in capsys.readouterr().out
