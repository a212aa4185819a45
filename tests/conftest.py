"""The tests' set-up: numpy's BLAS on one thread, set before numpy is first imported.

The suite runs on one core (beside signoff in `make test`); OpenBLAS's threads on the model's
matrix products (model.slice.Slice.run in the Monte Carlo tests) spun on every free core: the
model's ser and level tests took 99.7 CPU-s with them and 39.2 on one thread (run MG14 of "Runs
behind the figures", "Cheaper margins and tests (2026-12-20)"). A value set before is kept."""

import os

for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
