# Packages for tests/test_model_imports.py (the import-circle check)

- `circled/`: `a` imports `b` at its top; `b` imports `a` inside a function (the shape that
  model.slice and model.centre had before model.closed_eye): each module imports alone, so only
  the source's import graph shows the circle `circled.a -> circled.b -> circled.a`.
- `clean/`: `a` and `b` import a shared `common` and not each other; `pkg/` is a subpackage
  whose `__init__` imports its module `leaf`, which imports `clean.common`.
- `garbled/`: a module that is not Python; the check must fail on it, not pass it.
