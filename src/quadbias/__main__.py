"""Command line: `python -m quadbias build [--views]` and `python -m quadbias check-layout`."""

import argparse
import shutil
import sys
from pathlib import Path

from . import catalogue
from .analysis import sizing, twotone
from .blocks.lna_core import GENERATED_INCLUDE, LnaCore, design_include
from .checks import layout
from .views import cdl, gds, lef, spice

GENERATOR = "python -m quadbias build"


def build(root: Path, views: bool) -> list:
    # Empty the view folders first, so that a cell that has left the catalogue leaves no file behind.
    for kind in ("gds", "spice", "cdl", "lef", "benches"):
        folder = root / "build" / kind
        if folder.exists():
            shutil.rmtree(folder)

    laid_out = []
    for cell in catalogue.cells():
        layout, top = gds.write(cell, root / "build/gds" / f"{cell.name}.gds")
        spice.write(cell, root / "build/spice" / f"{cell.name}.spice", GENERATOR)
        cdl.write(cell, root / "build/cdl" / f"{cell.name}.cdl", GENERATOR)
        lef.write(cell, layout, top, root / "build/lef" / f"{cell.name}.lef", GENERATOR)
        laid_out.append(cell.name)

    schematics = catalogue.schematics()
    for cell in schematics:
        spice.write(cell, root / "build/spice" / f"{cell.name}.spice", GENERATOR)
        cdl.write(cell, root / "build/cdl" / f"{cell.name}.cdl", GENERATOR)
    names = laid_out + [cell.name for cell in schematics]

    # bench parameters from the sizes of the one LNA core
    [core] = [cell for cell in schematics if isinstance(cell, LnaCore)]
    design = root / "build/benches" / GENERATED_INCLUDE
    design.parent.mkdir(parents=True, exist_ok=True)
    design.write_text(design_include(core.sizes, GENERATOR))

    if views:
        for kind, suffix, built in (("spice", "spice", names), ("cdl", "cdl", names), ("lef", "lef", laid_out)):
            target = root / "views" / kind
            if target.exists():
                shutil.rmtree(target)
            target.mkdir(parents=True)
            for name in built:
                shutil.copyfile(root / "build" / kind / f"{name}.{suffix}", target / f"{name}.{suffix}")
        (root / "benches").mkdir(exist_ok=True)
        shutil.copyfile(design, root / "benches" / GENERATED_INCLUDE)
    return names


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m quadbias")
    commands = parser.add_subparsers(dest="command", required=True)
    build_command = commands.add_parser(
        "build", help="write the views of every catalogue cell and the generated bench include under build/")
    build_command.add_argument(
        "--views", action="store_true", help="also renew the committed views/ and benches/lna_design.inc from the build")
    build_command.add_argument("--root", type=Path, default=Path("."))
    check_command = commands.add_parser("check-layout", help="the project's own layout checks on the built GDS")
    check_command.add_argument("--gds-dir", type=Path, default=Path("build/gds"))
    check_command.add_argument("--constraints-dir", type=Path, default=Path("constraints"))
    commands.add_parser("size", help="run the LNA core's sizing and print its sizes and the margin of every target")
    iip3_command = commands.add_parser(
        "iip3", help="the iip3 bench's post step: IIP3 from the two-tone waves in the run folder")
    iip3_command.add_argument("--folder", type=Path, default=None,
                              help="the run folder (default $SIGNOFF_DIR)")

    arguments = parser.parse_args(argv)
    if arguments.command == "check-layout":
        return layout.run(arguments.gds_dir, arguments.constraints_dir)
    if arguments.command == "iip3":
        return twotone.post(arguments.folder)
    if arguments.command == "size":
        sizes = sizing.size_lna()
        print(repr(sizes))
        for target, margin in sizing.margins(sizes).items():
            print(f"{target}: {margin:+.3f}")
        return 0
    for name in build(arguments.root, arguments.views):
        print(f"built {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
