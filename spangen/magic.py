"""Magic Tcl writer"""

import subprocess
from contextlib import contextmanager
from pathlib import Path

from . import tech

PLACE_PROC = """\
proc place_device {type name cx cy args} {
    box 0 0 0 0
    magic::gencell $type $name {*}$args
    select cell $name
    set bb [select bbox]
    set grid [cif scale out]
    set dx [expr {round($cx / $grid) - ([lindex $bb 0] + [lindex $bb 2]) / 2}]
    set dy [expr {round($cy / $grid) - ([lindex $bb 1] + [lindex $bb 3]) / 2}]
    move ${dx}i ${dy}i
    select clear
}
"""

# Places a gencell turned by 90 degrees, centred like place_device
TURNED_PROC = (PLACE_PROC.replace("proc place_device", "proc place_turned")
               .replace("select cell $name\n", "select cell $name\n    rotate 90\n"))


def um(value):
    return f"{tech.snap(value):.3f}um"


class Script:
    """Collects the Tcl that draws one cell."""

    def __init__(self, cell):
        self.cell = cell
        self.lines = ["box 0 0 0 0", PLACE_PROC, f"load {cell}"]
        self.dx = self.dy = 0.0

    @contextmanager
    def shifted(self, dx, dy):
        """Draw what follows moved by (dx, dy) um, as a part placed in a larger cell."""
        saved = self.dx, self.dy
        self.dx, self.dy = self.dx + dx, self.dy + dy
        try:
            yield self
        finally:
            self.dx, self.dy = saved

    def box(self, x1, y1, x2, y2):
        x1, x2 = x1 + self.dx, x2 + self.dx
        y1, y2 = y1 + self.dy, y2 + self.dy
        return f"box {um(min(x1, x2))} {um(min(y1, y2))} {um(max(x1, x2))} {um(max(y1, y2))}"

    def device(self, polarity, name, cx, cy, w, l, polycov=100):
        self.lines.append(
            f"place_device sky130::{tech.device_name(polarity)} {name} {tech.snap(cx + self.dx):.3f} "
            f"{tech.snap(cy + self.dy):.3f} w {w:g} l {l:g} nf 1 m 1 guard 0 full_metal 1 polycov {polycov:g} "
            f"viagate {polycov:g}")

    def resistor(self, name, cx, cy, l, model="res_xhigh_po_0p35"):
        """A kit poly resistor of one leg along x, its contact heads at the left and right."""
        if TURNED_PROC not in self.lines:
            self.lines.insert(self.lines.index(PLACE_PROC) + 1, TURNED_PROC)
        self.lines.append(
            f"place_turned sky130::sky130_fd_pr__{model} {name} {tech.snap(cx + self.dx):.3f} "
            f"{tech.snap(cy + self.dy):.3f} l {l:g} nx 1 snake 0 guard 0 m 1")

    def edit_top(self):
        self.lines += ["select clear", "edit"]

    def paint(self, layer, x1, y1, x2, y2):
        self.lines.append(self.box(x1, y1, x2, y2))
        self.lines.append(f"paint {layer}")

    def label(self, name, layer, x1, y1, x2, y2):
        self.lines.append(self.box(x1, y1, x2, y2))
        self.lines.append(f"label {name} c {layer}")

    def port(self, name, layer, x1, y1, x2, y2, index):
        self.lines.append(self.box(x1, y1, x2, y2))
        self.lines.append(f"label {name} c {layer}")
        self.lines.append(f"port make {index}")
        self.lines.append("port use signal" if name not in ("VDD", "VSS") else
                          f"port use {'power' if name == 'VDD' else 'ground'}")
        self.lines.append("port class inout")

    def comment(self, text):
        self.lines.append(f"# {text}")

    def finish(self, mag_dir, gds_path):
        self.lines += [
            "select top cell",
            f"cd {Path(mag_dir).resolve()}",
            "catch {cellname delete (UNNAMED)}",
            "writeall force",
            f"gds write {Path(gds_path).resolve()}",
            "quit -noprompt",
        ]

    def text(self):
        return "\n".join(self.lines) + "\n"


def run(script_path, log_path, kit=tech.KIT_NAME):
    """Run a Tcl script in batch Magic and fail on a Tcl error."""
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(tech.magicrc(kit)), str(script_path)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    Path(log_path).write_text(result.stdout + result.stderr)
    bad = [line for line in (result.stdout + result.stderr).splitlines()
           if line.startswith("Error") or "invalid command" in line or "can't read" in line]
    if result.returncode != 0 or bad:
        raise RuntimeError(f"magic failed on {script_path} (see {log_path}): {bad[:3]}")
