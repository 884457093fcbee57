"""Kit facts"""

import math
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

KIT_NAME = "sky130A"

DEVICES = {
    "p": "sky130_fd_pr__pfet_g5v0d10v5",
    "n": "sky130_fd_pr__nfet_g5v0d10v5",
}

XSCHEM_SYMBOLS = {
    "p": "sky130_fd_pr/pfet_g5v0d10v5.sym",
    "n": "sky130_fd_pr/nfet_g5v0d10v5.sym",
}

# Source and drain contact geometry of the kit's gencell for these devices. A stack
# abuts its devices so that neighbouring contact columns coincide, which gives a
# shared, contacted diffusion between series devices.
SD_CONTACT_OFFSET_UM = 0.145
SD_CONTACT_HALF_WIDTH_UM = 0.115
GATE_STRIP_UM = (0.205, 0.435)
GATE_LINE_UM = (0.16, 0.43)

# A long gate gets a short poly contact at each end and a metal1 line along its top,
# because contacts along the whole of a 20 um gate fill its net with extracted
# resistors.
GATE_CONTACT_UM = 2.0
POLY_END_UM = 0.485
NWELL_END_UM = (0.325, 0.5)
GRID_UM = 0.005


class KitError(RuntimeError):
    """The process kit is missing or is not the one spangen draws for."""


@dataclass(frozen=True)
class Bin:
    lmin_um: float
    lmax_um: float
    wmin_um: float
    wmax_um: float


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    path = Path(root)
    if not path.is_dir():
        raise KitError(f"PDK_ROOT={root} is not a folder")
    return path


def kit_path(kit=KIT_NAME):
    if kit != KIT_NAME:
        raise KitError(f"kit {kit!r} is not supported; spangen draws for {KIT_NAME} only")
    path = pdk_root() / kit
    if not path.is_dir():
        raise KitError(f"{kit} is not installed under PDK_ROOT={pdk_root()}")
    return path


def magicrc(kit=KIT_NAME):
    return kit_path(kit) / "libs.tech" / "magic" / f"{kit}.magicrc"


def xschemrc(kit=KIT_NAME):
    return kit_path(kit) / "libs.tech" / "xschem" / "xschemrc"


def model_file(kit=KIT_NAME):
    return kit_path(kit) / "libs.tech" / "combined" / "continuous" / "models_fet.spice"


def device_name(polarity):
    if polarity not in DEVICES:
        raise ValueError(f"polarity must be 'p' or 'n', not {polarity!r}")
    return DEVICES[polarity]


@lru_cache(maxsize=None)
def model_bins(device, kit=KIT_NAME):
    """Length and width bins of a kit device, read from the combined models."""
    text = model_file(kit).read_text()
    found = re.search(rf"^\.subckt\s+{re.escape(device)}\s.*?^M\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)",
                      text, re.M | re.S)
    if not found:
        raise KitError(f"{device} has no subcircuit in {model_file(kit)}")
    model = found.group(1)

    bins = []
    pattern = re.compile(rf"^\.model\s+{re.escape(model)}\.\d+\s.*?(?=^\.model|^\.ends|\Z)", re.M | re.S)
    for block in pattern.finditer(text):
        values = {}
        for key in ("lmin", "lmax", "wmin", "wmax"):
            match = re.search(rf"\b{key}\s*=\s*([0-9.eE+-]+)", block.group(0))
            if not match:
                raise KitError(f"{model} bin without {key} in {model_file(kit)}")
            values[key] = float(match.group(1)) * 1e6
        bins.append(Bin(values["lmin"], values["lmax"], values["wmin"], values["wmax"]))
    if not bins:
        raise KitError(f"no model bins of {model} in {model_file(kit)}")
    return tuple(bins)


def max_length_um(device, kit=KIT_NAME):
    """Longest drawn L that the models bin for.

    The kit writes the outer bin edge with a 1 % margin (lmax = 20.2 um for a 20 um
    edge), so the margin is taken off before the edge is used as a limit.
    """
    top = max(b.lmax_um for b in model_bins(device, kit))
    return math.floor(top / 1.01 / GRID_UM + 1e-6) * GRID_UM


def check_size(device, w_um, l_um, kit=KIT_NAME):
    """Reject a device size that the kit's models do not bin."""
    longest = max_length_um(device, kit)
    if l_um > longest + 1e-9:
        raise ValueError(f"L = {l_um} um is longer than {longest:g} um, the longest "
                         f"{device} length the models are binned for; stack devices instead")
    bins = model_bins(device, kit)
    if not any(b.lmin_um <= l_um <= b.lmax_um and b.wmin_um <= w_um <= b.wmax_um for b in bins):
        raise ValueError(f"W = {w_um} um, L = {l_um} um has no model bin for {device}")
    for value, name in ((w_um, "W"), (l_um, "L")):
        if abs(value / GRID_UM - round(value / GRID_UM)) > 1e-6:
            raise ValueError(f"{name} = {value} um is off the {GRID_UM} um grid")


def polycov(l_um):
    """Poly contact coverage, in percent, that gives a gate contact of about GATE_CONTACT_UM."""
    return min(100, math.ceil(100 * GATE_CONTACT_UM / l_um))


def snap(value_um):
    return round(value_um / GRID_UM) * GRID_UM
