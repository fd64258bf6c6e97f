"""Benches of the cells around sbamp, one module a cell, each run by arctrim cell NAME."""

import importlib
import pkgutil


class CellBenchError(ValueError):
    pass


def names():
    return sorted(module.name for module in pkgutil.iter_modules(__path__))


def module(name):
    if name not in names():
        raise CellBenchError(f"no cell bench {name!r}, arctrim knows {', '.join(names()) or 'none yet'}")
    return importlib.import_module(f"{__name__}.{name}")
