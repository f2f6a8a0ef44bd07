# ==============================================================================
# mismatch.py            VREG mismatch budget from the kit's Pelgrom terms
# ==============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

# Devices whose mismatch the budget needs, by the kit's parameter names
PFET_LVT = "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt"
NFET_LVT = "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt"
XHIGH_PO = "sw_mm_sky130_fd_pr__res_xhigh_po"

# The parameter must enter its device's model as A / sqrt(l*w*mult), with l
# and w in um, for the budget's area law to hold
DEVICES = {
    PFET_LVT: ("models_fet.spice", "sky130_fd_pr__pfet_01v8_lvt"),
    NFET_LVT: ("models_fet.spice", "sky130_fd_pr__nfet_01v8_lvt"),
    XHIGH_PO: ("models_resistors.spice", "sky130_fd_pr__res_xhigh_po"),
}
AREA_LAW = (r"\s*\*\s*mismatch_factor\s*\*\s*MC_MM_SWITCH\s*\*\s*AGAUSS\(0,1\.0,1\)\s*/\s*"
            r"sqrt\(\s*(?:w\s*\*\s*l|l\s*\*\s*w)\s*\*\s*mult\s*\)")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MismatchError(ValueError):
    pass


@dataclass(frozen=True)
class Kit:
    """Pelgrom terms: V um for the lvt thresholds, fraction um for the body."""
    pfet_lvt: float
    nfet_lvt: float
    xhigh_po: float


# ------------------------------------------------------------------------------
# Kit parameters
# ------------------------------------------------------------------------------

def _subckt(text, name):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\b(.*?)^\.ends\b", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    return match.group(1) if match else None


def read_kit(folder):
    """The three terms from the kit's continuous model files in folder."""
    folder = Path(folder)
    try:
        globals_text = (folder / "models_global.spice").read_text()
    except OSError as error:
        raise MismatchError(f"the kit's mismatch parameters cannot be read: {error}") from None

    values = {}
    for name, (file, device) in DEVICES.items():
        found = re.findall(rf"^\+?\s*{name}\s*=\s*(\S+?)\s*(?:;|$)", globals_text, re.MULTILINE)
        if len(found) != 1:
            raise MismatchError(f"{name} is {'missing' if not found else 'given twice'} in "
                                f"{folder / 'models_global.spice'}")
        if not re.fullmatch(NUMBER, found[0]):
            raise MismatchError(f"{name} = {found[0]!r} in {folder / 'models_global.spice'} "
                                "is not a number")
        value = float(found[0])
        if not value > 0:
            raise MismatchError(f"{name} = {value!r} must be positive")

        try:
            model = _subckt((folder / file).read_text(), device)
        except OSError as error:
            raise MismatchError(f"the model of {device} cannot be read: {error}") from None
        if model is None:
            raise MismatchError(f"{device} is missing from {folder / file}")
        if not re.search(re.escape(name) + AREA_LAW, model):
            raise MismatchError(f"{device} in {folder / file} does not scale {name} as "
                                "1 / sqrt(l w mult)")
        values[name] = value

    return Kit(pfet_lvt=values[PFET_LVT], nfet_lvt=values[NFET_LVT], xhigh_po=values[XHIGH_PO])


# ------------------------------------------------------------------------------
# Parts of the VREG sigma
# ------------------------------------------------------------------------------

def pair_offset(kit, w, l):
    """Input offset sigma of the two pair devices, in V."""
    return math.sqrt(2) * kit.pfet_lvt / math.sqrt(w * l)


def mirror_offset(kit, w, l, gm_ratio):
    """Input offset sigma of the two mirror devices, referred to the input
    through gm(mirror) / gm(pair), in V."""
    return math.sqrt(2) * kit.nfet_lvt / math.sqrt(w * l) * gm_ratio


def divider_sigma(kit, w, l, top, bottom):
    """Relative sigma of VREG from the ratio of top and bottom units in series."""
    unit = kit.xhigh_po / math.sqrt(w * l)
    return top / (top + bottom) * unit * math.sqrt(1 / top + 1 / bottom)


@dataclass(frozen=True)
class Parts:
    """VREG sigma in V from each part."""
    pair:    float
    mirror:  float
    divider: float

    @property
    def total(self):
        return math.sqrt(self.pair ** 2 + self.mirror ** 2 + self.divider ** 2)

    @property
    def largest(self):
        return max(("pair", "mirror", "divider"), key=lambda name: getattr(self, name))


def parts(kit, vreg, gain, pair, mirror, gm_ratio, unit, top, bottom):
    """Parts of the VREG sigma for pair, mirror and divider unit sizes (w, l)."""
    return Parts(pair=gain * pair_offset(kit, *pair),
                 mirror=gain * mirror_offset(kit, *mirror, gm_ratio),
                 divider=vreg * divider_sigma(kit, *unit, top, bottom))


def check(found, budget):
    """Refuse parts whose root-sum-square exceeds the budget (both in V)."""
    if not budget > 0:
        raise MismatchError(f"the VREG sigma budget must be positive, not {budget!r}")
    if found.total > budget:
        raise MismatchError(
            f"VREG sigma {found.total * 1e3:.2f} mV exceeds the budget of "
            f"{budget * 1e3:.2f} mV; the {found.largest} is the largest part "
            f"({getattr(found, found.largest) * 1e3:.2f} mV)")
    return found


# ------------------------------------------------------------------------------
# Areas
# ------------------------------------------------------------------------------

def divider_area(kit, sigma, top, bottom):
    """Least unit area in um^2 for a relative VREG sigma from the divider."""
    spread = top / (top + bottom) * math.sqrt(1 / top + 1 / bottom)
    return (kit.xhigh_po * spread / sigma) ** 2


def offset_areas(kit, offset, gm_ratio):
    """Pair and mirror areas in um^2 (each device) whose input offsets add to
    offset (V) with the least total gate area."""
    pair = math.sqrt(2) * kit.pfet_lvt
    mirror = math.sqrt(2) * kit.nfet_lvt * gm_ratio
    total = (pair + mirror) / offset ** 2
    return pair * total, mirror * total
