"""Technology tables of the process kits that quadbias draws for."""

from . import sg13g2

KITS = {sg13g2.NAME: sg13g2}


def kit(name: str):
    if name not in KITS:
        raise ValueError(f"kit: {name!r} is not a kit that quadbias knows (known: {', '.join(sorted(KITS))})")
    return KITS[name]
