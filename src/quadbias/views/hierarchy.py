"""The cells below a description, each once, as every writer needs them."""


def walk(cell, seen=None) -> list:
    """The cell and every cell below it, children first, each once.

    Two different descriptions under one name would leave one of them out of
    every view, so they are refused.
    """
    seen = {} if seen is None else seen
    for instance in cell.instances():
        walk(instance.cell, seen)
    first = seen.setdefault(cell.name, cell)
    if first != cell:
        raise ValueError(f"{cell.name}: two different descriptions share the name: {first!r} and {cell!r}")
    return list(seen.values())
