# ==============================================================================
#  __init__.py   kit lookup
# ==============================================================================

import importlib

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
