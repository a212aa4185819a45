"""Case (tests/cases/import_circle/README.md)."""
from .leaf import LEAF  # noqa: F401
