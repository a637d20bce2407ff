"""GDS through klayout.db, one layout cell for each description."""

import klayout.db as db

from ..geometry import Box, bounding
from ..tech import sg13g2 as tech


def _layer(layout, layer):
    return layout.layer(layer.layer, layer.datatype)


def _box(box):
    return db.Box(box.left, box.bottom, box.right, box.top)


def extent(cell) -> Box:
    """Bounding box of everything a description draws, in its own coordinates."""
    boxes = [box for _, box in cell.shapes()] + [pin.box for pin in cell.pins()]
    boxes += [extent(instance.cell).moved(instance.x, instance.y) for instance in cell.instances()]
    return bounding(boxes)


def draw(cell, layout=None):
    """The layout cell of a description, with its children drawn once each.

    Every layout cell is moved so that its bounding box starts at (0, 0), the
    frame that LEF and the sign-off assume.
    """
    if layout is None:
        layout = db.Layout()
        layout.dbu = tech.DBU_UM
    existing = layout.cell(cell.name)
    if existing is not None:
        return layout, existing
    own = extent(cell)
    dx, dy = -own.left, -own.bottom
    target = layout.create_cell(cell.name)
    for instance in cell.instances():
        _, child = draw(instance.cell, layout)
        child_extent = extent(instance.cell)
        x = instance.x + dx + child_extent.left
        y = instance.y + dy + child_extent.bottom
        target.insert(db.CellInstArray(child.cell_index(), db.Trans(x, y)))
    for layer, box in cell.shapes():
        target.shapes(_layer(layout, layer)).insert(_box(box.moved(dx, dy)))
    for pin in cell.pins():
        box = pin.box.moved(dx, dy)
        pin_layer = _layer(layout, tech.PIN_LAYERS[pin.layer.name])
        target.shapes(pin_layer).insert(_box(box))
        centre = db.Point((box.left + box.right) // 2, (box.bottom + box.top) // 2)
        target.shapes(pin_layer).insert(db.Text(pin.port, db.Trans(centre)))
    return layout, target


def write(cell, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    layout, target = draw(cell)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    # A fixed time stamp keeps the file the same from one build to the next.
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return layout, target
