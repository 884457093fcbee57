"""Guard ring"""

import math
from dataclasses import dataclass

from .. import tech

TAP_LAYERS = {
    "p": ("mvnsubdiff", "mvnsubdiffcont"),
    "n": ("mvpsubdiff", "mvpsubdiffcont"),
}

# GDS layer of tap diffusion in sky130
TAP_GDS = (65, 44)
DIFF_GDS = (65, 20)

BAND_UM = 0.29
CUT_UM = 0.17
CORNER_GAP_UM = 0.25

# Taps are contacted by single cuts, a cut every 20 um at most. Magic's resistance
# extraction gives every cut nodes of its own and links the cuts of all the taps through
# the substrate or well, so each cut adds resistors to the rail's extracted network. The
# kit's Magic rules for LU.2 and LU.3 measure from the tap contacts, not the tap, and
# failed in every cell with a cut every 40 um.
CONTACT_PITCH_UM = 20.0


def cuts(start, stop):
    """Centres of the contact cuts along a band from start to stop, one at each end and evenly between."""
    length = stop - start - CUT_UM
    if length < -1e-9:
        raise ValueError(f"a band from {start:g} to {stop:g} um is too short for a contact")
    if length < 2 * CUT_UM - 1e-9:
        return [(start + stop) / 2]
    count = max(2, math.ceil(length / CONTACT_PITCH_UM - 1e-9) + 1)
    step = length / (count - 1)
    return [start + CUT_UM / 2 + k * step for k in range(count)]


def cut_box(x, y):
    """A contact cut centred on the grid point nearest (x, y)."""
    x, y = tech.snap(x), tech.snap(y)
    half = CUT_UM / 2
    return (x - half, y - half, x + half, y + half)


@dataclass
class GuardRing:
    """A closed ring of well or substrate tap around a region.

    polarity is that of the devices inside: 'p' gives an n+ well tap and 'n' a p+
    substrate tap. The box is the inner edge of the tap band.
    """

    polarity: str
    x1: float
    y1: float
    x2: float
    y2: float

    def __post_init__(self):
        if self.polarity not in TAP_LAYERS:
            raise ValueError(f"polarity must be 'p' or 'n', not {self.polarity!r}")
        if self.x2 - self.x1 < 4 * CORNER_GAP_UM or self.y2 - self.y1 < 4 * CORNER_GAP_UM:
            raise ValueError("guard ring too small for its contacts")

    @property
    def outer(self):
        return (self.x1 - BAND_UM, self.y1 - BAND_UM, self.x2 + BAND_UM, self.y2 + BAND_UM)

    def sides(self, width):
        """Four bands of the given width centred on the tap band's centre line."""
        inset = (BAND_UM - width) / 2
        ox1, oy1, ox2, oy2 = self.outer
        x1, y1, x2, y2 = ox1 + inset, oy1 + inset, ox2 - inset, oy2 - inset
        return {
            "bottom": (x1, y1, x2, y1 + width),
            "top": (x1, y2 - width, x2, y2),
            "left": (x1, y1, x1 + width, y2),
            "right": (x2 - width, y1, x2, y2),
        }

    def strips(self):
        """Contact strips along each side, kept clear of the corners."""
        sides = self.sides(CUT_UM)
        gap = CORNER_GAP_UM
        bx1, by1, bx2, by2 = sides["bottom"]
        tx1, ty1, tx2, ty2 = sides["top"]
        lx1, ly1, lx2, ly2 = sides["left"]
        rx1, ry1, rx2, ry2 = sides["right"]
        return [
            (self.x1 + gap, by1, self.x2 - gap, by2),
            (self.x1 + gap, ty1, self.x2 - gap, ty2),
            (lx1, self.y1 + gap, lx2, self.y2 - gap),
            (rx1, self.y1 + gap, rx2, self.y2 - gap),
        ]

    def draw(self, script):
        diff, cont = TAP_LAYERS[self.polarity]
        script.comment(f"guard ring, {diff}")
        bands = self.sides(BAND_UM)
        lines = self.sides(CUT_UM)
        for box in bands.values():
            script.paint(diff, *box)
            script.paint("metal1", *box)
        for box in lines.values():
            script.paint("locali", *box)
        for x1, y1, x2, y2 in self.strips():
            if x2 - x1 > y2 - y1:
                boxes = [cut_box(x, (y1 + y2) / 2) for x in cuts(x1, x2)]
            else:
                boxes = [cut_box((x1 + x2) / 2, y) for y in cuts(y1, y2)]
            for box in boxes:
                script.paint(cont, *box)
                script.paint("viali", *box)

    def strip(self, script, y, clearance):
        """A tap band across the ring at y, its ends clearance inside the ring.

        The band has no metal1, only its li line, which runs on to the ring's li at
        both ends, so the strip reaches the rail through the ring alone.
        """
        diff, cont = TAP_LAYERS[self.polarity]
        x1, x2 = self.x1 + clearance, self.x2 - clearance
        half = BAND_UM / 2
        script.paint(diff, x1, y - half, x2, y + half)
        script.paint("locali", self.x1 - half, y - CUT_UM / 2, self.x2 + half, y + CUT_UM / 2)

        # Keep the cuts clear of the band's ends, so li and tap enclose them there too
        for x in cuts(x1 + CORNER_GAP_UM, x2 - CORNER_GAP_UM):
            script.paint(cont, *cut_box(x, y))
