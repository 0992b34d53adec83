"""The cell library: every module here defines CELLS, a list of CellSpec.

A new cell needs only its description in one of these modules; every view and check
picks it up from this registry."""
import importlib
import pkgutil

from kompa.errors import KompaError


def _load():
    """({name: spec}, {name: the module of kompa/cells that describes it})."""
    cells, where = {}, {}
    for mod in sorted(m.name for m in pkgutil.iter_modules(__path__)):
        for spec in importlib.import_module(f"{__name__}.{mod}").CELLS:
            if spec.name in cells:
                raise KompaError(f"cell {spec.name} defined twice")
            cells[spec.name], where[spec.name] = spec, mod
    return cells, where


CELLS, MODULE = _load()


def family(name):
    """The module of kompa/cells that describes the cell (its family: logic, dynamic, seq, ...)."""
    return MODULE[get(name).name]


def get(name):
    name = name[len("kompa__"):] if name.startswith("kompa__") else name
    if name not in CELLS:
        raise KompaError(f"unknown cell '{name}' (known: {', '.join(sorted(CELLS))})")
    return CELLS[name]


def names(selection=None):
    if selection:
        return [get(n).name for n in selection.replace(",", " ").split()]
    return sorted(CELLS)
