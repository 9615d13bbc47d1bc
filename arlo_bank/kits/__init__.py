"""Process kits. `get(name)` returns a kit's module; an unknown name is a clear error."""

import importlib

KITS = {"sky130": "arlo_bank.kits.sky130", "sg13g2": "arlo_bank.kits.sg13g2"}


class KitError(ValueError):
    """An unknown kit, or a size the kit can't draw."""


def get(name: str):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}: the kits here are {', '.join(sorted(KITS))}")
    return importlib.import_module(KITS[name])


def names() -> list:
    return sorted(KITS)
