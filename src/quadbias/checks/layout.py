"""The project's own layout checks on the built GDS."""

from pathlib import Path

from . import guard_ring, matching


def run(gds_dir: Path, constraints_dir: Path) -> int:
    paths = sorted(Path(constraints_dir).glob("*.toml"))
    if not paths:
        print(f"fail guard ring {constraints_dir}: no constraints files to check")
        return 1

    failed = False
    for path in paths:
        for outcome in guard_ring.check_file(path, gds_dir) + matching.check_file(path, gds_dir):
            print(outcome.line())
            failed = failed or not outcome.passed
    return 1 if failed else 0
