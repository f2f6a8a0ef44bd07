# ==============================================================================
# test_netlist.py        Subcircuits of the stage and the ring
# ==============================================================================

import re

import pytest

from conftest import REGULATOR_SIZES, sized_load
from lysro import design, netlist, ngspice
from lysro.layout import mos, proof_nvt


def _subckt(lines):
    text = [line for line in lines if line and not line.startswith("*")]
    assert text[0].startswith(".subckt") and text[-1] == ".ends"
    return text[0].split()[1:], [line.split() for line in text[1:-1]]


def _devices(body, prefix):
    return [line for line in body if re.fullmatch(prefix + r"\d+", line[0])]


@pytest.mark.parametrize("stages", [3, 5, 7, 11])
def test_ring(write_design, stages):
    ring = sized_load(write_design(("stages = 7", f"stages = {stages}"))).ring
    header, body = _subckt(netlist.ring_lines(ring))
    assert header == [f"lysro_ring{stages}", "VDD", "VSS", "CLK"]

    instances = {line[0]: line[1:] for line in body if line[-1] == "lysro_inv"}
    assert len(instances) == stages + 2
    for stage in range(1, stages + 1):
        previous = stages if stage == 1 else stage - 1
        assert instances[f"XS{stage}"] == [f"N{previous}", f"N{stage}", f"B{stage}",
                                           "VDD", "VSS", "lysro_inv"]
    for dummy in ("XDL", "XDR"):
        assert instances[dummy][0] == "VSS"
        assert instances[dummy][3:5] == ["VDD", "VSS"]

    # Buffer on the tap-off output of the stage at the row end only
    clock = ring.order[-1]
    buffer = _devices(body, "XBN") + _devices(body, "XBP")
    assert len(buffer) == 2 * ring.buffer.fingers
    assert all(line[1] == "CLK" and line[2] == f"B{clock}" for line in buffer)
    for name, words in instances.items():
        uses = sum(line[1:-1].count(words[2]) for line in body)
        assert uses == (1 + len(buffer) if name == f"XS{clock}" else 1), name


@pytest.mark.parametrize("stages, order", [
    (3, [1, 3, 2]),
    (5, [1, 5, 2, 4, 3]),
    (7, [1, 7, 2, 6, 3, 5, 4]),
    (11, [1, 11, 2, 10, 3, 9, 4, 8, 5, 7, 6]),
])
def test_interleaved_order(write_design, stages, order):
    ring = sized_load(write_design(("stages = 7", f"stages = {stages}"))).ring
    assert ring.order == order
    assert ring.clock_stage == order[-1]
    position = {stage: index for index, stage in enumerate(order)}
    for stage in range(1, stages + 1):
        following = stage % stages + 1
        assert abs(position[following] - position[stage]) <= 2


def test_stage(default_design):
    ring = default_design.ring
    header, body = _subckt(netlist.stage_lines(ring))
    assert header == ["lysro_inv", "IN", "OUT", "OUTB", "VDD", "VSS"]

    nfets = _devices(body, "XMN")
    pfets = _devices(body, "XMP")
    assert len(nfets) == len(pfets) == ring.stage.fingers
    assert all(line[1:5] == ["OUT", "IN", "VSS", "VSS"] and line[5] == netlist.NFET
               for line in nfets)
    assert all(line[1:5] == ["OUT", "IN", "VDD", "VDD"] and line[5] == netlist.PFET
               for line in pfets)
    width = sum(float(line[6].split("=")[1]) for line in pfets)
    assert width == pytest.approx(ring.stage.pfet_w)

    loads = {line[0]: line[1:5] for line in body if line[0] in ("XCN", "XCP")}
    assert loads == {"XCN": ["VSS", "OUT", "VSS", "VSS"], "XCP": ["VDD", "OUT", "VDD", "VDD"]}

    taps = _devices(body, "XTN") + _devices(body, "XTP")
    assert all(line[1:3] == ["OUTB", "OUT"] for line in taps)


def _sizes(line):
    return {key: float(value) for key, value in (word.split("=") for word in line[6:])}


def test_junctions(default_design):
    ring = default_design.ring
    _, body = _subckt(netlist.stage_lines(ring))
    devices = {line[0]: _sizes(line) for line in body}

    # Drawn columns in um: end 0.04 + 0.17 + 0.055, shared 0.055 + 0.17 + 0.055
    assert mos.END_COLUMN == pytest.approx(0.265)
    assert mos.MIDDLE_COLUMN == pytest.approx(0.28)

    # Stage, 2 fingers: sources at the ends, one drain column shared
    for name in ("XMN0", "XMN1"):
        assert devices[name] == pytest.approx({"W": 0.5, "L": 0.35,
                                               "AD": 0.5 * 0.28 / 2, "AS": 0.5 * 0.265,
                                               "PD": 0.5 + 0.28, "PS": 2 * (0.5 + 0.265)})
    for name in ("XMP0", "XMP1"):
        assert devices[name] == pytest.approx({"W": 1.0, "L": 0.35,
                                               "AD": 1.0 * 0.28 / 2, "AS": 1.0 * 0.265,
                                               "PD": 1.0 + 0.28, "PS": 2 * (1.0 + 0.265)})

    # Load, 1 finger: both columns at the ends
    for name in ("XCN", "XCP"):
        assert devices[name] == pytest.approx({"W": 0.42, "L": 1.07,
                                               "AD": 0.42 * 0.265, "AS": 0.42 * 0.265,
                                               "PD": 2 * (0.42 + 0.265),
                                               "PS": 2 * (0.42 + 0.265)})


@pytest.mark.parametrize("fingers", [1, 2, 3, 4])
def test_junctions_cover_diffusion(write_design, fingers):
    ring = sized_load(write_design(("fingers = 2", f"fingers = {fingers}"),
                                    ("nfet_w  = 1.0", f"nfet_w  = {0.5 * fingers}"),
                                    ("pfet_w  = 2.0", f"pfet_w  = {0.5 * fingers}"))).ring
    _, body = _subckt(netlist.stage_lines(ring))
    pfets = [_sizes(line) for line in _devices(body, "XMP")]
    drawn = 0.5 * (mos.length_of(ring.stage.length, fingers) - fingers * ring.stage.length)
    assert sum(pfet["AD"] + pfet["AS"] for pfet in pfets) == pytest.approx(drawn, rel=1e-3)

    # Drains on the odd columns, the last one at the end for an odd count
    assert sum(pfet["AD"] for pfet in pfets) == pytest.approx(
        0.5 * (fingers // 2 * 0.28 + fingers % 2 * 0.265), rel=1e-3)


def test_every_device_has_junctions(default_design):
    for lines in (netlist.stage_lines(default_design.ring), netlist.ring_lines(default_design.ring)):
        _, body = _subckt(lines)
        for line in body:
            if line[5] in (netlist.NFET, netlist.PFET):
                assert sorted(_sizes(line)) == ["AD", "AS", "L", "PD", "PS", "W"], line[0]


def test_no_multiplier(default_design):
    for lines in (netlist.stage_lines(default_design.ring), netlist.ring_lines(default_design.ring)):
        assert not any(re.search(r"\bm\s*=", line, re.IGNORECASE) for line in lines)


def test_write(default_design, tmp_path):
    paths = netlist.write(default_design, tmp_path)
    assert [path.name for path in paths] == ["lysro_inv.spice", "lysro_ring7.spice",
                                             "lysro_ldo.spice", "lysro_rosc.spice"]
    assert "generated by python -m lysro netlist" in paths[1].read_text().splitlines()[1]


def test_proof_nvt_netlist(default_design):
    lines = netlist.proof_nvt_netlist(default_design).splitlines()
    assert netlist.GENERATOR in lines[1]
    assert lines[1].split()[1] == f"{proof_nvt.CELL}.spice"
    header, body = _subckt(lines)
    assert header == [proof_nvt.CELL, *proof_nvt.PORTS]
    assert len(body) == 2
    for line in body:
        assert line[1:6] == ["D", "G", "S", "VSS", netlist.NATIVE]
        assert line[6:8] == ["W=10", "L=0.5"]


# ------------------------------------------------------------------------------
# Regulator and top cell
# ------------------------------------------------------------------------------

def _nets(line):
    """Terminals of a device line, without its model and sizes."""
    return [word for word in line[1:] if "=" not in word][:-1]


def test_ldo_ports_and_counts(default_design):
    regulator = default_design.regulator
    header, body = _subckt(netlist.ldo_lines(default_design))
    assert header == ["lysro_ldo", "VIN", "VSS", "VREF", "VREG", "SENSE"]
    by_model = {}
    for line in body:
        model = next(word for word in line[1:] if word.startswith("sky130_fd_pr__"))
        by_model.setdefault(model, []).append(line)

    passes = by_model[netlist.NATIVE]
    assert len(passes) == regulator.pass_fet.count
    assert all(_nets(line) == ["VIN", "GATE", "VREG", "VSS"] for line in passes)
    assert all("W=10" in line and "L=0.5" in line for line in passes)

    sinks = _devices(body, "XSN")
    assert len(sinks) == REGULATOR_SIZES.sink_count
    assert all(_nets(line) == ["VREG", "NB", "VSS", "VSS"] for line in sinks)

    capacitors = by_model[netlist.MIM]
    assert len(capacitors) == 1 + regulator.filter.capacitors + regulator.decoupling.count
    assert [_nets(line) for line in _devices(body, "XCF")] == \
        [["VF", "VSS"]] * regulator.filter.capacitors
    assert [_nets(line) for line in _devices(body, "XCV")] == \
        [["VREG", "VSS"]] * regulator.decoupling.count


def _chain_nets(body, prefix):
    return [_nets(line)[:2] for line in _devices(body, prefix)]


def test_ldo_divider_and_filter(default_design):
    regulator = default_design.regulator
    _, body = _subckt(netlist.ldo_lines(default_design))
    top, bottom = _chain_nets(body, "XRT"), _chain_nets(body, "XRB")
    assert len(top) == regulator.divider.top and len(bottom) == regulator.divider.bottom
    assert top[0][0] == "SENSE" and top[-1][1] == "FB"
    assert bottom[0][0] == "FB" and bottom[-1][1] == "VSS"
    for chain in (top, bottom, _chain_nets(body, "XRF")):
        assert all(earlier[1] == later[0] for earlier, later in zip(chain, chain[1:]))
    filter_chain = _chain_nets(body, "XRF")
    assert len(filter_chain) == regulator.filter.count
    assert filter_chain[0][0] == "VREF" and filter_chain[-1][1] == "VF"


def test_ldo_feedback_sense(default_design):
    """FB drives the input on the mirror's diode side, so the loop is negative."""
    _, body = _subckt(netlist.ldo_lines(default_design))
    inputs = {line[0]: _nets(line) for line in body if line[0] in ("XIF1", "XIR1")}
    assert inputs["XIF1"][:2] == ["D1", "FB"]
    assert inputs["XIR1"][:2] == ["O1", "VF"]
    mirror = {line[0]: _nets(line) for line in body if line[0] in ("XLD1", "XLO1")}
    assert mirror["XLD1"][:2] == ["D1", "D1"] and mirror["XLO1"][:2] == ["O1", "D1"]


def test_ldo_not_sized(default_text, tmp_path):
    path = tmp_path / "case.toml"
    path.write_text(default_text)
    with pytest.raises(ValueError, match="not sized yet"):
        netlist.ldo_lines(design.load(path))


def test_ldo_no_multiplier(default_design):
    for lines in (netlist.ldo_lines(default_design), netlist.rosc_lines(default_design)):
        assert not any(re.search(r"\bm\s*=", line, re.IGNORECASE) for line in lines)


def test_rosc(default_design):
    header, body = _subckt(netlist.rosc_lines(default_design))
    assert header == ["lysro_rosc", "VIN", "VSS", "VREF", "CLK", "VREG"]
    assert ["Xldo", "VIN", "VSS", "VREF", "VREG", "VREG", "lysro_ldo"] in body
    assert ["Xring", "VREG", "VSS", "CLK", "lysro_ring7"] in body


def test_ldo_regulates_at_tt(default_design, tmp_path):
    """DC point of the regulator alone at TT and VIN 1.8 V."""
    cells = netlist.write(default_design, tmp_path / "cells")
    body = "\n".join([
        "Vin VIN 0 1.8", "Vref VREF 0 0.6",
        "Xldo VIN 0 VREF VREG VREG lysro_ldo",
        ".options gminsteps=0 noopiter",
        ".control", "op",
        "let vreg_v = v(vreg)", "print vreg_v",
        ".endc"])
    run = ngspice.Run("ldo_op", body, ("vreg_v",), includes=tuple(cells[2:3]))
    assert ngspice.run(run, tmp_path)["vreg_v"] == pytest.approx(default_design.vreg, rel=0.005)
