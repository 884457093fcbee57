"""Layout and schematic views of every block"""

import argparse
import sys
from pathlib import Path

from . import magic, xschem
from .blocks import BLOCKS
from .magic import Script

GENERATOR = "spangen.views"


def write_schematic(block, folder):
    folder.mkdir(parents=True, exist_ok=True)
    generator = f"{GENERATOR} ({type(block).__module__})"
    (folder / f"{block.name}.sch").write_text(block.schematic(generator))
    (folder / f"{block.name}.sym").write_text(block.symbol(generator))


def write_layout(block, build):
    tcl_dir, mag_dir, gds_dir, log_dir = (build / d for d in ("tcl", "mag", "gds", "log"))
    for folder in (tcl_dir, mag_dir / block.name, gds_dir, log_dir):
        folder.mkdir(parents=True, exist_ok=True)
    script = Script(block.name)
    block.draw(script)
    gds = gds_dir / f"{block.name}.gds"
    script.finish(mag_dir / block.name, gds)
    tcl = tcl_dir / f"{block.name}.tcl"
    tcl.write_text(script.text())
    magic.run(tcl, log_dir / f"{block.name}.magic.log")
    if not gds.is_file() or gds.stat().st_size == 0:
        raise RuntimeError(f"magic wrote no GDS for {block.name}")
    return gds


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the layout and schematic views")
    parser.add_argument("blocks", nargs="*", help="blocks to draw (default: all)")
    parser.add_argument("--build", default="build", help="build folder")
    parser.add_argument("--schematic-only", action="store_true")
    args = parser.parse_args(argv)

    names = args.blocks or list(BLOCKS)
    unknown = [n for n in names if n not in BLOCKS]
    if unknown:
        parser.error(f"unknown blocks: {', '.join(unknown)}")
    build = Path(args.build)
    for name in names:
        block = BLOCKS[name]()
        folder = Path("blocks") / name
        print(f"views: {name} schematic and symbol", flush=True)
        write_schematic(block, folder)
        libraries = block.libraries() if hasattr(block, "libraries") else ()
        spice = xschem.netlist(folder / f"{name}.sch", build / "xschem", libraries=libraries)
        print(f"views: {name} netlist {spice}", flush=True)
        if args.schematic_only:
            continue
        print(f"views: {name} layout", flush=True)
        gds = write_layout(block, build)
        print(f"views: {name} GDS {gds}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
