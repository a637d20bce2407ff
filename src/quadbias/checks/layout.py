"""Command line of the layout checks: `python -m quadbias check-layout`."""

import argparse
from pathlib import Path

from . import guard_ring


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m quadbias check-layout")
    parser.add_argument("--gds-dir", type=Path, default=Path("build/gds"))
    parser.add_argument("--constraints-dir", type=Path, default=Path("constraints"))
    arguments = parser.parse_args(argv)

    paths = sorted(arguments.constraints_dir.glob("*.toml"))
    if not paths:
        print(f"fail guard ring {arguments.constraints_dir}: no constraints files to check")
        return 1

    failed = False
    for path in paths:
        for outcome in guard_ring.check_file(path, arguments.gds_dir):
            print(outcome.line())
            failed = failed or not outcome.passed
    return 1 if failed else 0
