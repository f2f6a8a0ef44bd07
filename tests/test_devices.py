# ==============================================================================
# test_devices.py        Device data against hand calculations
# ==============================================================================

import pytest

from lysro import devices, netlist, ngspice
from lysro.design import Inverter

# Oxide of the kit's lvt models (toxe 4.148 nm, epsrox 3.9) and their overlap
COX_F_PER_UM2 = 3.9 * 8.854e-12 / 4.148e-9 * 1e-12
CGSO_F_PER_UM = 2.392894381e-10 * 1e-6

STAGE = Inverter(nfet_w=1.0, pfet_w=2.0, length=0.35, fingers=2)


def test_gate_capacitance_in_inversion(tmp_path):
    # W = L = 2 um from 1.2 to 1.8 V with source, drain and body at VSS:
    # Cox W L = 33.3 fF plus 2 x 0.24 fF/um x 2 um of overlap
    width = length = 2.0
    lines = netlist.fet_lines("G", "n", "VSS", "{node}", width, length, 1)
    probe = devices.Probe("inversion", tuple(lines), 1.2, 1.8)
    values = ngspice.run(devices.charge_run([probe], 1.8), tmp_path)
    measured = devices.capacitances(values, [probe])["inversion"]

    hand = COX_F_PER_UM2 * width * length + 2 * CGSO_F_PER_UM * width
    assert hand == pytest.approx(34.3e-15, rel=0.01)
    assert measured == pytest.approx(hand, rel=0.15)


def test_switching_resistance_against_saturation_current(tmp_path):
    # The usual hand estimate 3/4 VDD / IDSAT, with IDSAT from a second run
    vdd = 1.0
    body = "\n".join(
        ["Vdd VDD 0 1", "Vss VSS 0 0", "Vdn dn 0 1", "Vdp dp 0 0"]
        + netlist.fet_lines("N", "n", "dn", "VDD", STAGE.nfet_finger_w, STAGE.length, 2)
        + netlist.fet_lines("P", "p", "dp", "VSS", STAGE.pfet_finger_w, STAGE.length, 2)
        + [".control", "op", "let idsat_n = -i(vdn)", "let idsat_p = i(vdp)",
           "print idsat_n", "print idsat_p", ".endc"])
    saturation = ngspice.run(ngspice.Run("idsat", body, ("idsat_n", "idsat_p")), tmp_path)
    rn, rp = devices.resistances(ngspice.run(devices.resistance_run(STAGE, vdd), tmp_path))

    assert rn == pytest.approx(0.75 * vdd / saturation["idsat_n"], rel=0.2)
    assert rp == pytest.approx(0.75 * vdd / saturation["idsat_p"], rel=0.2)


def test_opposite_swing_adds_gate_drain_coupling(tmp_path):
    probes = [devices.inverter_input("swing", STAGE, 1.0),
              devices.inverter_input_held("held", STAGE, 1.0)]
    values = devices.capacitances(ngspice.run(devices.charge_run(probes, 1.0), tmp_path), probes)
    assert values["swing"] > values["held"] > 0
    # The added coupling is at least the drawn overlap of 3 um of gate
    assert values["swing"] - values["held"] > 3.0 * CGSO_F_PER_UM
