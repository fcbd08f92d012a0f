# =============================================================================
# pcells.py: KLayout PCells and library of the bulksense primitives
# =============================================================================

import klayout.db as db

from bulksense.rules import LAYERS
from bulksense.primitives.geometry import (ParameterError, mos_stack, tap_strip,
                                           via_stack)

LIBRARY_NAME = "bulksense"

# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------


def layer_index(layout, name):
    if name not in LAYERS:
        raise ParameterError(f"layer: unknown layer {name!r}")
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def draw(plan, cell, layout=None):
    layout = layout or cell.layout()
    for box in plan.boxes:
        cell.shapes(layer_index(layout, box.layer)).insert(
            db.Box(box.left, box.bottom, box.right, box.top))


def _nm(value_um):
    return int(round(value_um * 1000))


# -----------------------------------------------------------------------------
# PCells
# -----------------------------------------------------------------------------


class MosStack(db.PCellDeclarationHelper):

    def __init__(self):
        super().__init__()
        self.param("type", self.TypeString, "Type", default="nmos",
                   choices=[("nmos", "nmos"), ("pmos", "pmos")])
        self.param("fingers", self.TypeInt, "Fingers", default=1)
        self.param("w", self.TypeDouble, "W (um)", default=0.74)
        self.param("l", self.TypeDouble, "L (um)", default=0.13)
        self.param("nets", self.TypeString, "Diffusion nets", default="S D")
        self.param("contacts", self.TypeString, "Contacted diffusions (1/0)", default="")

    def display_text_impl(self):
        return f"{self.type} {self.fingers}x W={self.w} L={self.l}"

    def produce_impl(self):
        flags = None
        if self.contacts:
            flags = [flag == "1" for flag in self.contacts.split()]
        draw(mos_stack(self.type, self.fingers, _nm(self.w), _nm(self.l), flags),
             self.cell, self.layout)


class TapStrip(db.PCellDeclarationHelper):

    def __init__(self):
        super().__init__()
        self.param("type", self.TypeString, "Type", default="ptap",
                   choices=[("ptap", "ptap"), ("ntap", "ntap")])
        self.param("length", self.TypeDouble, "Length (um)", default=0.44)
        self.param("pitch", self.TypeDouble, "Contact pitch (um, 0 = least)", default=0.0)

    def display_text_impl(self):
        return f"{self.type} {self.length}"

    def produce_impl(self):
        pitch = _nm(self.pitch) if self.pitch else None
        draw(tap_strip(self.type, _nm(self.length), pitch), self.cell, self.layout)


class ViaStack(db.PCellDeclarationHelper):

    def __init__(self):
        super().__init__()
        self.param("bottom", self.TypeString, "Bottom layer", default="Metal1")
        self.param("top", self.TypeString, "Top layer", default="Metal2")
        self.param("rows", self.TypeInt, "Rows", default=1)
        self.param("columns", self.TypeInt, "Columns", default=1)

    def display_text_impl(self):
        return f"{self.bottom}-{self.top} {self.rows}x{self.columns}"

    def produce_impl(self):
        draw(via_stack(self.bottom, self.top, self.rows, self.columns), self.cell, self.layout)


# -----------------------------------------------------------------------------
# Library
# -----------------------------------------------------------------------------


class CellPCell(db.PCellDeclarationHelper):
    """A library cell drawn by its recipe, with no parameters."""

    recipe = None

    def produce_impl(self):
        self.recipe.draw(self.cell)


_library = None


def library():
    global _library
    if _library is not None:
        return _library
    from bulksense.cells import RECIPES

    lib = db.Library()
    lib.description = "bulksense primitives and cells"
    lib.layout().dbu = 0.001
    lib.layout().register_pcell("mos_stack", MosStack())
    lib.layout().register_pcell("tap_strip", TapStrip())
    lib.layout().register_pcell("via_stack", ViaStack())
    for name, recipe in RECIPES.items():
        pcell = type(f"PCell_{name}", (CellPCell,), {"recipe": recipe})()
        lib.layout().register_pcell(name, pcell)
    lib.register(LIBRARY_NAME)
    _library = lib
    return lib
