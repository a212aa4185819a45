"""Case: the piece that a and b share (tests/cases/import_circle/README.md)."""
SHARED = 1
