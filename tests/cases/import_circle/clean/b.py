"""Case (tests/cases/import_circle/README.md)."""
import clean.common


def two():
    return clean.common.SHARED + 1
