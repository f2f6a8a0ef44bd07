# ==============================================================================
# devices.py             Switching resistance and node charge from ngspice
# ==============================================================================

from dataclasses import dataclass

from . import equations, netlist
from .ngspice import TT, Run

DISCHARGE_C = 200e-15   # far above the device's own drain capacitance
RAMP        = 100e-12
SETTLE      = 100e-12


@dataclass(frozen=True)
class Probe:
    """Devices on one node that is ramped from v0 to v1.

    Each line names the node as {node}. With opposite set, {back} is ramped
    the other way at the same time, as the drain of an inverter whose gate is
    the node.
    """
    name:     str
    lines:    tuple
    v0:       float
    v1:       float
    opposite: bool = False


def _rails(vdd):
    return [f"Vdd VDD 0 {vdd:g}", "Vss VSS 0 0"]


# ------------------------------------------------------------------------------
# Switching resistance
# ------------------------------------------------------------------------------

def resistance_run(inverter, vdd, corner=TT, name="resistance"):
    """Rn and Rp of one inverter: each device alone discharges (charges) a
    fixed capacitor from a full gate step, timed to the half-swing point."""
    half = vdd / 2
    body = _rails(vdd) + [
        f"Vgn gn 0 pwl(0 0 1p {vdd:g})",
        f"Vgp gp 0 pwl(0 {vdd:g} 1p 0)",
        f"Cn dn 0 {DISCHARGE_C:g}",
        f"Cp dp 0 {DISCHARGE_C:g}",
    ]
    body += netlist.fet_lines("N", "n", "dn", "gn", inverter.nfet_finger_w, inverter.length,
                              inverter.fingers)
    body += netlist.fet_lines("P", "p", "dp", "gp", inverter.pfet_finger_w, inverter.length,
                              inverter.fingers)
    body += [
        f".ic v(dn)={vdd:g} v(dp)=0",
        ".tran 2p 20n",
        ".control",
        "run",
        f"meas tran t_fall when v(dn)={half:g} fall=1",
        f"meas tran t_rise when v(dp)={half:g} rise=1",
        ".endc",
    ]
    return Run(name, "\n".join(body), ("t_fall", "t_rise"), corner)


def resistances(values):
    """(Rn, Rp) in ohms from a resistance run's edge times."""
    return (equations.edge_resistance(values["t_fall"], DISCHARGE_C),
            equations.edge_resistance(values["t_rise"], DISCHARGE_C))


# ------------------------------------------------------------------------------
# Node charge
# ------------------------------------------------------------------------------

def charge_run(probes, vdd, corner=TT, name="charge"):
    """Charge drawn by each probe's node over its ramp, as C = Q / (v1 - v0)."""
    stop = RAMP + SETTLE
    body = _rails(vdd)
    control = [".control", "run"]
    for probe in probes:
        node, back = f"n_{probe.name}", f"b_{probe.name}"
        body.append(f"V{probe.name} {node} 0 pwl(0 {probe.v0:g} {RAMP:g} {probe.v1:g})")
        if probe.opposite:
            body.append(f"V{probe.name}_b {back} 0 pwl(0 {probe.v1:g} {RAMP:g} {probe.v0:g})")
        body += [line.format(node=node, back=back) for line in probe.lines]
        control += [f"meas tran q_{probe.name} integ i(V{probe.name}) from=0 to={stop:g}",
                    f"let c_{probe.name} = -q_{probe.name} / ({probe.v1 - probe.v0:g})",
                    f"print c_{probe.name}"]
    body += [f".tran 0.5p {stop:g}"] + control + [".endc"]
    return Run(name, "\n".join(body), tuple(f"c_{probe.name}" for probe in probes), corner)


def capacitances(values, probes):
    return {probe.name: values[f"c_{probe.name}"] for probe in probes}


# ------------------------------------------------------------------------------
# Probes of a ring stage
# ------------------------------------------------------------------------------

def inverter_input(name, inverter, vdd):
    """Gate of an inverter whose drains swing against it."""
    lines = (netlist.fet_lines(f"{name}N", "n", "{back}", "{node}", inverter.nfet_finger_w,
                               inverter.length, inverter.fingers)
             + netlist.fet_lines(f"{name}P", "p", "{back}", "{node}", inverter.pfet_finger_w,
                                 inverter.length, inverter.fingers))
    return Probe(name, tuple(lines), 0.0, vdd, opposite=True)


def inverter_input_held(name, inverter, vdd):
    """The same gate with its drains held at mid-rail, which leaves out the
    gate-drain coupling that the opposite swing doubles."""
    lines = ([f"V{name}_b {{back}} 0 {vdd / 2:g}"]
             + netlist.fet_lines(f"{name}N", "n", "{back}", "{node}", inverter.nfet_finger_w,
                                 inverter.length, inverter.fingers)
             + netlist.fet_lines(f"{name}P", "p", "{back}", "{node}", inverter.pfet_finger_w,
                                 inverter.length, inverter.fingers))
    return Probe(name, tuple(lines), 0.0, vdd)


def inverter_output(name, inverter, vdd):
    """Drains of an inverter with both devices held off."""
    lines = (netlist.fet_lines(f"{name}N", "n", "{node}", "VSS", inverter.nfet_finger_w,
                               inverter.length, inverter.fingers)
             + netlist.fet_lines(f"{name}P", "p", "{node}", "VDD", inverter.pfet_finger_w,
                                 inverter.length, inverter.fingers))
    return Probe(name, tuple(lines), 0.0, vdd)


def mos_load(name, width, length, vdd):
    """Gate pair of the MOS load, nfet to VSS and pfet to VDD."""
    lines = (netlist.fet_lines(f"{name}N", "n", "VSS", "{node}", width, length, 1)
             + netlist.fet_lines(f"{name}P", "p", "VDD", "{node}", width, length, 1))
    return Probe(name, tuple(lines), 0.0, vdd)
