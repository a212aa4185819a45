"""Case: imports b at its top (tests/cases/import_circle/README.md)."""
from . import b


def one():
    return b.two() - 1
