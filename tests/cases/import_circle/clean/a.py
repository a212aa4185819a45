"""Case (tests/cases/import_circle/README.md)."""
from .common import SHARED


def one():
    from . import b
    return SHARED + b.two()
