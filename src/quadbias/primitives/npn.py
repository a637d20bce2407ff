"""One npn13G2 or npn13G2V transistor as the kit's own PCell draws it.

The emitter stack of the kit's HBTs is not ours to draw, so the layout of a
unit is generated at build time from the kit's PCell code under PDK_ROOT and
copied into our GDS, never into the repository. The description supplies the
netlist, the pins and the outline that the blocks place and route against.
"""

import contextlib
import importlib
import io
import os
import sys
import tempfile
from dataclasses import dataclass
from functools import lru_cache

import klayout.db as db

from ..cell import Cell, Device, Pin
from ..geometry import Box, snap_down, um_text
from ..tech import kit as kit_table
from ..tech import sg13g2 as tech

# The PCell's name, the ngspice subcircuit and the emitter counts that both the PCell and the model card accept
MODELS = {
    "npn13G2": ("npn13G2", 10),
    "npn13G2V": ("npn13G2v", 4),
}

# The layer of each model's emitter windows, which the kit's LVS measures
EMITTER_WINDOWS = {"npn13G2": tech.EMWIND, "npn13G2V": tech.EMWIHV}

# The PCell's own labels name its terminals.
TERMINAL_LABELS = {"C": "c", "B": "b", "E": "e"}
TEXT = (63, 0)


@contextlib.contextmanager
def _silent_stdout():
    """Python's stdout and file descriptor 1 both on the null device.

    KLayout's logger writes the kit's import warnings to the descriptor past sys.stdout, where
    they would land in every build's output and in anything that reads it.
    """
    sys.stdout.flush()
    saved = os.dup(1)
    try:
        with open(os.devnull, "w") as null, contextlib.redirect_stdout(io.StringIO()):
            os.dup2(null.fileno(), 1)
            yield
    finally:
        os.dup2(saved, 1)
        os.close(saved)


def _kit_library():
    """The kit's PCell library, loaded once; its import prints warnings that we drop."""
    library = db.Library.library_by_name("SG13_dev")
    if library is not None:
        return library
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the kit's npn13G2 PCell cannot be generated")
    python = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "python")
    for path in (python, os.path.join(python, "pycell4klayout-api", "source", "python")):
        if path not in sys.path:
            sys.path.append(path)
    # The kit's loader writes each preprocessed module under one fixed name in the temporary folder and
    # deletes it, so two builds at once delete each other's files. Give this import a folder of its own.
    shared = tempfile.tempdir
    with tempfile.TemporaryDirectory() as private, _silent_stdout():
        tempfile.tempdir = private
        try:
            importlib.import_module("sg13g2_pycell_lib")
        finally:
            tempfile.tempdir = shared
    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise RuntimeError("the kit's PCell code did not register its SG13_dev library")
    return library


@lru_cache(maxsize=None)
def kit_layout(model: str, nx: int):
    """A layout holding the kit's device as one static cell, in the PCell's own coordinates."""
    _kit_library()
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    with _silent_stdout():
        variant = layout.create_cell(model, "SG13_dev", {"Nx": nx})
    if variant is None:
        raise RuntimeError(f"the kit's PCell library has no {model}")
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    static.flatten(True)
    return layout, static


@dataclass(frozen=True)
class NpnUnit(Cell):
    model: str = "npn13G2"
    nx: int = 1
    kit: str = tech.NAME

    def __post_init__(self):
        kit_table(self.kit)
        if self.model not in MODELS:
            raise ValueError(f"model: {self.model!r} is not one of {', '.join(MODELS)}")
        largest = MODELS[self.model][1]
        if not isinstance(self.nx, int) or isinstance(self.nx, bool) or not 1 <= self.nx <= largest:
            raise ValueError(f"nx: {self.nx!r} is outside the {self.model} model's range of 1 to {largest} emitters")

    @property
    def name(self) -> str:
        return f"q_{self.model.lower()}_nx{self.nx}"

    @property
    def ports(self) -> tuple:
        return ("c", "b", "e", "sub")

    def devices(self) -> list:
        parameters = (("Nx", str(self.nx)),)
        if self.model == "npn13G2V":
            # The PCell draws a 1 um emitter, and the model card reads its length from El.
            parameters += (("El", "1.0"),)
        width, length = self.emitter_window()
        emitter = (("we", um_text(width) + "u"), ("le", um_text(length) + "u"))
        return [Device("Q1", ("c", "b", "e", "sub"), MODELS[self.model][0], parameters, emitter)]

    def emitter_window(self) -> tuple:
        """(width, length) in nm of the PCell's emitter windows, along x and y as the kit's LVS reads them.

        The PCell draws every window of a unit alike, so a missing, extra or
        unequal window stops the view rather than writing a size that the
        layout does not hold.
        """
        layout, cell = kit_layout(self.model, self.nx)
        layer = EMITTER_WINDOWS[self.model]
        windows = list(db.Region(cell.shapes(layout.layer(layer.layer, layer.datatype))).merged().each())
        sizes = sorted({(window.bbox().width(), window.bbox().height()) for window in windows})
        if len(windows) != self.nx or len(sizes) != 1 or not all(window.is_box() for window in windows):
            found = ", ".join(str(window) for window in windows) or "none"
            raise RuntimeError(f"{self.name}: the kit's {self.model} should draw {self.nx} equal rectangular "
                               f"{layer.name} windows, and draws {found}")
        return sizes[0]

    # geometry in nm, in the PCell's own coordinates

    def outline(self) -> Box:
        _, cell = kit_layout(self.model, self.nx)
        box = cell.bbox()
        return Box(box.left, box.bottom, box.right, box.top)

    def layer_box(self, layer) -> Box:
        """The bounding box of the kit's shapes on one layer, or None where the kit draws none."""
        layout, cell = kit_layout(self.model, self.nx)
        index = layout.find_layer(layer.layer, layer.datatype)
        if index is None:
            return None
        box = cell.bbox(index)
        if box.empty():
            return None
        return Box(box.left, box.bottom, box.right, box.top)

    def terminal(self, port: str) -> Box:
        """The pin shape that the kit labels with the port's letter."""
        return self._terminals()[port]

    def _terminals(self) -> dict:
        layout, cell = kit_layout(self.model, self.nx)
        labels = {}
        for shape in cell.shapes(layout.layer(*TEXT)).each():
            if shape.is_text() and shape.text.string in TERMINAL_LABELS:
                labels[TERMINAL_LABELS[shape.text.string]] = shape.text.trans.disp
        found = {}
        for port, layer in (("c", tech.METAL1_PIN), ("b", tech.METAL1_PIN), ("e", tech.METAL2_PIN)):
            for polygon in db.Region(cell.shapes(layout.layer(layer.layer, layer.datatype))).merged().each():
                if polygon.is_box() and port in labels and polygon.bbox().contains(labels[port]):
                    box = polygon.bbox()
                    found[port] = Box(box.left, box.bottom, box.right, box.top)
        missing = [port for port in ("c", "b", "e") if port not in found]
        if missing:
            raise RuntimeError(f"{self.name}: the kit's {self.model} has no labelled pin for {', '.join(missing)}")
        return found

    def pins(self) -> list:
        metal = {"c": tech.METAL1, "b": tech.METAL1, "e": tech.METAL2}
        return [Pin(port, metal[port], box) for port, box in self._terminals().items()]

    def copy_into(self, target, dx: int, dy: int):
        """Copy the kit's shapes into a layout cell, moved by (dx, dy).

        The kit's DRC deck finds the device by the PCell's notes on its TEXT
        layer, so they come along, but two of them sit off the grid and are
        moved down onto it.
        """
        layout, cell = kit_layout(self.model, self.nx)
        move = db.Trans(dx, dy)
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            destination = target.layout().layer(info.layer, info.datatype)
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    text = shape.text.dup()
                    point = text.trans.disp
                    text.trans = db.Trans(text.trans.rot, text.trans.is_mirror(),
                                          snap_down(point.x) + dx, snap_down(point.y) + dy)
                    target.shapes(destination).insert(text)
                else:
                    target.shapes(destination).insert(shape, move)
