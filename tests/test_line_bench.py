# ==============================================================================
# test_line_bench.py     Operating point check and figures of the line bench
# ==============================================================================

import re

import pytest

from conftest import ROOT, run_standin

BENCH   = ROOT / "benches" / "line.sp"
STANDIN = ROOT / "tests" / "cases" / "line_standin.spice"
LEVELS  = {"low": 1.62, "mid": 1.80, "high": 1.98}

# Regulated at every level, with the follower's gate at 1.0 V
REGULATED = {"vreg": {"low": 1.0, "mid": 1.0, "high": 1.0},
             "fb":   {"low": 0.6, "mid": 0.6, "high": 0.6},
             "gate": {"low": 1.0, "mid": 1.0, "high": 1.0}}


def state(**changes):
    """REGULATED with some (quantity, level) values replaced."""
    values = {quantity: dict(levels) for quantity, levels in REGULATED.items()}
    for key, value in changes.items():
        quantity, level = key.rsplit("_", 1)
        values[quantity][level] = value
    return values


def run_bench(folder, values, standin=STANDIN, vdd=1.62):
    """The bench with the stand-in, as signoff assembles a deck: (voided,
    figures, output)."""
    params = [f".param vdd={vdd}"]
    params += [f".param {quantity}_{level}={value!r}"
               for quantity, levels in values.items() for level, value in levels.items()]
    status, output, figures = run_standin(folder, BENCH, "line bench on the stand-in", params,
                                          standin)
    voided = status != 0 or re.search(r"^Error\b", output, re.MULTILINE) is not None
    return voided, figures, output


# ------------------------------------------------------------------------------
# Measured states
# ------------------------------------------------------------------------------

def test_regulated_figures(tmp_path):
    voided, figures, output = run_bench(tmp_path, REGULATED)
    assert not voided, output
    for level, vin in LEVELS.items():
        assert figures[f"headroom_{level}_v"] == pytest.approx(vin - 1.0, abs=1e-9)
        assert figures[f"vreg_{level}_v"] == pytest.approx(1.0, abs=1e-6)
        assert figures[f"freq_{level}_mhz"] == pytest.approx(250.0, rel=1e-3)
    assert figures["dfreq_pct"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("changes, slow", [
    ({"vreg_low": 0.96, "fb_low": 0.576, "gate_low": 1.6}, "low"),
    ({"vreg_high": 0.96, "fb_high": 0.576, "gate_high": 1.96}, "high"),
])
def test_dropout_is_measured(tmp_path, changes, slow):
    voided, figures, output = run_bench(tmp_path, state(**changes))
    assert not voided, output
    assert figures[f"vreg_{slow}_v"] == pytest.approx(0.96, abs=1e-6)
    assert figures[f"headroom_{slow}_v"] == pytest.approx(0.02, abs=1e-9)
    assert figures[f"freq_{slow}_mhz"] == pytest.approx(225.0, rel=1e-3)
    assert figures["dfreq_pct"] == pytest.approx(10.0, abs=0.05)


def test_high_vreg_at_the_low_end_is_measured(tmp_path):
    voided, figures, output = run_bench(tmp_path, state(vreg_low=1.04, fb_low=0.624))
    assert not voided, output
    assert figures["freq_low_mhz"] == pytest.approx(275.0, rel=1e-3)
    assert figures["dfreq_pct"] == pytest.approx(10.0, abs=0.05)


# ------------------------------------------------------------------------------
# Voided states
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("changes", [
    {"vreg_low": 0.0},
    {"vreg_low": 1.62},
    {"fb_low": 0.0},
    {"fb_low": 1.62},
    {"vreg_high": 1.98},
])
def test_bounds_inside(tmp_path, changes):
    voided, _, output = run_bench(tmp_path, state(**changes))
    assert not voided, output


@pytest.mark.parametrize("changes, vin", [
    ({"vreg_low": -0.001}, "1.62"),
    ({"vreg_low": 1.621}, "1.62"),
    ({"fb_low": -0.001}, "1.62"),
    ({"fb_low": 1.621}, "1.62"),
    ({"vreg_high": 1.981}, "1.98"),
    ({"fb_mid": 1.801}, "1.80"),
    ({"vreg_low": -0.15, "fb_low": 1e15}, "1.62"),
])
def test_unphysical_point_voids_the_run(tmp_path, changes, vin):
    voided, _, output = run_bench(tmp_path, state(**changes))
    assert voided
    assert f"Error: the regulator settled on an unphysical operating point at VIN {vin} V" \
        in output


def test_nan_feedback_voids_the_run(tmp_path):
    voided, _, output = run_bench(tmp_path, state(fb_low=float("nan")))
    assert voided, output


@pytest.mark.parametrize("node", ["Vfb", "Vgt"])
def test_missing_node_voids_the_run(tmp_path, node):
    standin = tmp_path / "standin.spice"
    standin.write_text("".join(line for line in STANDIN.read_text().splitlines(keepends=True)
                               if not line.startswith(node)))
    voided, _, output = run_bench(tmp_path, REGULATED, standin=standin)
    assert voided, output


def test_corner_outside_the_levels_voids_the_run(tmp_path):
    voided, _, output = run_bench(tmp_path, REGULATED, vdd=1.60)
    assert voided
    assert "Error: the corner's VIN lies outside 1.62 to 1.98 V" in output
