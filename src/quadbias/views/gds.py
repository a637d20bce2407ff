"""GDS through klayout.db, one layout cell for each description."""

import klayout.db as db

from ..geometry import Box, bounding, snap_down
from ..tech import sg13g2 as tech
from .hierarchy import walk


ORIENTATIONS = {"R0": db.Trans.R0, "MY": db.Trans.M90, "R180": db.Trans.R180}


def _layer(layout, layer):
    return layout.layer(layer.layer, layer.datatype)


def _box(box):
    return db.Box(box.left, box.bottom, box.right, box.top)


def extent(cell) -> Box:
    """Bounding box of everything a description draws, in its own coordinates."""
    boxes = [box for _, box in cell.shapes()] + [pin.box for pin in cell.pins()]
    if hasattr(cell, "outline"):
        boxes.append(cell.outline())
    boxes += [instance.place(extent(instance.cell)) for instance in cell.instances()]
    return bounding(boxes)


def draw(cell):
    """A layout holding the description's cell and one layout cell for each description below it.

    Every layout cell is moved so that its bounding box starts at (0, 0), the
    frame that LEF and the sign-off assume. Each label is a text on the kit's
    text purpose at the grid point nearest below the centre of its pin shape,
    as the kit's own cells carry it.
    """
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    for each in walk(cell):
        target = layout.create_cell(each.name)
        own = extent(each)
        dx, dy = -own.left, -own.bottom
        for instance in each.instances():
            # The child's layout cell starts at its extent's lower left corner, so place that corner.
            child = layout.cell(instance.cell.name)
            corner = extent(instance.cell)
            placed = instance.place(Box(corner.left, corner.bottom, corner.left, corner.bottom))
            trans = db.Trans(db.Vector(placed.left + dx, placed.bottom + dy)) * ORIENTATIONS[instance.orientation]
            target.insert(db.CellInstArray(child.cell_index(), trans))
        if hasattr(each, "copy_into"):
            each.copy_into(target, dx, dy)
        for layer, box in each.shapes():
            target.shapes(_layer(layout, layer)).insert(_box(box.moved(dx, dy)))
        for pin in each.pins():
            box = pin.box.moved(dx, dy)
            target.shapes(_layer(layout, tech.PIN_LAYERS[pin.layer.name])).insert(_box(box))
            centre = db.Point(snap_down((box.left + box.right) // 2), snap_down((box.bottom + box.top) // 2))
            text_layer = _layer(layout, tech.TEXT_LAYERS[pin.layer.name])
            target.shapes(text_layer).insert(db.Text(pin.port, db.Trans(centre)))
    return layout, layout.cell(cell.name)


def write(cell, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    layout, target = draw(cell)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    # A fixed time stamp keeps the file the same from one build to the next.
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return layout, target
