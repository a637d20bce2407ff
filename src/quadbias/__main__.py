"""Command line: `python -m quadbias build [--views]` and `python -m quadbias check-layout`."""

import argparse
import shutil
import sys
from pathlib import Path

from . import catalogue
from .checks import layout
from .views import cdl, gds, lef, spice

GENERATOR = "python -m quadbias build"


def build(root: Path, views: bool) -> list:
    names = []
    for cell in catalogue.cells():
        layout, top = gds.write(cell, root / "build/gds" / f"{cell.name}.gds")
        spice.write(cell, root / "build/spice" / f"{cell.name}.spice", GENERATOR)
        cdl.write(cell, root / "build/cdl" / f"{cell.name}.cdl", GENERATOR)
        lef.write(cell, layout, top, root / "build/lef" / f"{cell.name}.lef", GENERATOR)
        names.append(cell.name)
    if views:
        for kind, suffix in (("spice", "spice"), ("cdl", "cdl"), ("lef", "lef")):
            target = root / "views" / kind
            if target.exists():
                shutil.rmtree(target)
            target.mkdir(parents=True)
            for name in names:
                shutil.copyfile(root / "build" / kind / f"{name}.{suffix}", target / f"{name}.{suffix}")
    return names


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m quadbias")
    commands = parser.add_subparsers(dest="command", required=True)
    build_command = commands.add_parser("build", help="write GDS, SPICE, CDL and LEF of every catalogue cell under build/")
    build_command.add_argument("--views", action="store_true", help="also renew the committed views/ from the build")
    build_command.add_argument("--root", type=Path, default=Path("."))
    check_command = commands.add_parser("check-layout", help="the project's own layout checks on the built GDS")
    check_command.add_argument("--gds-dir", type=Path, default=Path("build/gds"))
    check_command.add_argument("--constraints-dir", type=Path, default=Path("constraints"))

    arguments = parser.parse_args(argv)
    if arguments.command == "check-layout":
        return layout.run(arguments.gds_dir, arguments.constraints_dir)
    for name in build(arguments.root, arguments.views):
        print(f"built {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
