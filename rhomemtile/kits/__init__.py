# ==============================================================================
#  __init__.py   kit lookup
# ==============================================================================

import importlib
import os

KITS = {
    "sky130": "rhomemtile.kits.sky130",
    "sg13g2": "rhomemtile.kits.sg13g2",
}


class KitError(ValueError):
    pass


def get_kit(name):
    if isinstance(name, str) and name in KITS:
        return importlib.import_module(KITS[name])
    known = ", ".join(sorted(KITS))
    raise KitError(f"unknown kit '{name}': the kits are {known}")


def model_library(kit):
    """The kit's model library under $PDK_ROOT, or a KitError that says what is missing."""
    if not os.environ.get("PDK_ROOT"):
        raise KitError("PDK_ROOT is not set, and the model libraries are read from $PDK_ROOT")
    if not os.path.isfile(kit.MODEL_LIB):
        raise KitError(f"the {kit.TITLE} model library {kit.MODEL_LIB} is missing")
    return kit.MODEL_LIB
