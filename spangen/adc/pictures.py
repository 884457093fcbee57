"""Pictures of a stage's arrays"""

import argparse
import sys
from pathlib import Path

from .. import layoutcheck, placement
from ..blocks import BLOCKS


def write(name, build="build", folder="blocks"):
    """Placement and layout-check pictures of every array of a stage, read from its GDS."""
    stage = BLOCKS[name]()
    gds = Path(build) / "gds" / f"{name}.gds"
    written = []
    for array in stage.layout_arrays():
        part = array.name.removeprefix(f"{name}_")
        target = Path(folder) / name / f"placement_{part}.png"
        caption = placement.draw(gds, array, target, inner=True)
        written.append((target, caption))
        report = layoutcheck.check(array, gds, inner=True)
        if not report.passed:
            raise layoutcheck.LayoutError(f"{array.name}: the layout check fails: {report.findings + report.errors}")
        target = Path(folder) / name / f"layoutcheck_{part}.png"
        layoutcheck.draw(report, target)
        written.append((target, "; ".join(report.lines)))
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the placement and layout-check pictures of a stage")
    parser.add_argument("stage", nargs="?", default="stage1")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    for path, caption in write(args.stage, args.build):
        print(f"pictures: {path}: {caption}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
