"""Case (tests/cases/import_circle/README.md)."""
from ..common import SHARED

LEAF = SHARED
