"""Case: imports a inside a function (tests/cases/import_circle/README.md)."""


def two():
    return 2


def back():
    from .a import one
    return one()
