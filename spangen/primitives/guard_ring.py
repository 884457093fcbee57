"""Guard ring"""

from dataclasses import dataclass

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

# Contacts go in short patches along a tap band. A contact every 0.34 um along the
# bands of a bank gave the rail more extracted resistors than ngspice could solve in
# the time a bench has.
PATCH_UM = 1.0
PATCH_PITCH_UM = 10.0


def patches(start, stop):
    """Contact patches along a band from start to stop, one at each end and evenly between."""
    length = stop - start
    if length <= PATCH_UM:
        return [(start, stop)]
    count = max(2, round(length / PATCH_PITCH_UM) + 1)
    step = (length - PATCH_UM) / (count - 1)
    return [(start + k * step, start + k * step + PATCH_UM) for k in range(count)]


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
                boxes = [(a, y1, b, y2) for a, b in patches(x1, x2)]
            else:
                boxes = [(x1, a, x2, b) for a, b in patches(y1, y2)]
            for box in boxes:
                script.paint(cont, *box)
                script.paint("viali", *box)


def tap_strip(script, polarity, x1, x2, y):
    """A straight tap band along x, centred on y, contacted from end to end."""
    diff, cont = TAP_LAYERS[polarity]
    half = BAND_UM / 2
    script.paint(diff, x1, y - half, x2, y + half)
    script.paint("metal1", x1, y - half, x2, y + half)
    script.paint("locali", x1, y - CUT_UM / 2, x2, y + CUT_UM / 2)

    # Keep the cuts clear of the band's ends, so li and tap enclose them there too
    for a, b in patches(x1 + CORNER_GAP_UM, x2 - CORNER_GAP_UM):
        script.paint(cont, a, y - CUT_UM / 2, b, y + CUT_UM / 2)
        script.paint("viali", a, y - CUT_UM / 2, b, y + CUT_UM / 2)

