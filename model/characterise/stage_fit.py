"""What the characterisation's ctle part (model/characterise/ctle.py) and its level steps
(model/ctle_levels.py) share: the stage fit's matrix (stage_matrix_dense, stage_matrix), its
smoothing weight (CTLE_SMOOTH) and the one BLAS thread under which the fits run
(_OneBlasThread). Both modules import these from here; neither imports the other's module for
them (ctle.py calls ctle_levels.level_stage at its part's end).
"""

import re
from pathlib import Path

import numpy as np

from .common import CharacteriseError

CTLE_SMOOTH = 0.25            # the fit's second-difference weight, per max |input increment|


def stage_matrix_dense(x, n):
    """The matrix A (len(x) x n, a dense ndarray) of y = A s: the response y[m] on a uniform
    grid to the input x (normalised, sampled on the same grid, 0 before its first sample) of a
    stage whose step is s[k] at k samples after an input step, held at s[n-1] from there on.
    Each increment of x over a sample interval is spread over that interval (s linear between
    samples): y[m] = sum_j dx_j (s[m - j] + s[m - j + 1]) / 2. Built dense (a Toeplitz matrix
    whose columns past n - 1 are summed into the last), as the fits use it: the input's edge
    and the pad's settling spread the band over the whole window, where building the sparse
    form (one diagonal a sample) took about 0.03 s a window against 0.01 (the ctle part's 32
    windows at tt); the same matrix within 4e-16."""
    from scipy.linalg import toeplitz
    x = np.asarray(x, float)
    m = x.size
    if not 2 <= n <= m:
        raise CharacteriseError("stage fit: the step needs 2 .. len(x) samples")
    dx = np.diff(np.concatenate(([0.0], x)))
    keep = np.flatnonzero(np.abs(dx) > 1e-9 * np.max(np.abs(dx)))
    band = int(keep[-1]) + 1 if keep.size else 1
    col = np.zeros(m)
    col[:band] = 0.5 * (dx[:band] + np.append(dx[1:band + 1], 0.0)[:band])   # (dx_i + dx_{i+1})/2
    row = np.zeros(m + 1)
    row[0], row[1] = col[0], 0.5 * dx[0]
    full = toeplitz(col, row)                  # full[r, j] = col[r - j]; full[r, r + 1] = dx_0 / 2
    out = np.empty((m, n))
    out[:, :n - 1] = full[:, :n - 1]
    out[:, n - 1] = full[:, n - 1:].sum(axis=1)
    return out


def stage_matrix(x, n):
    """stage_matrix_dense(x, n) as a scipy.sparse matrix (CSC)."""
    from scipy import sparse
    return sparse.csc_matrix(stage_matrix_dense(x, n))


_BLAS_SYMBOLS = (("scipy_openblas_get_num_threads64_", "scipy_openblas_set_num_threads64_"),
                 ("scipy_openblas_get_num_threads", "scipy_openblas_set_num_threads"),
                 ("openblas_get_num_threads64_", "openblas_set_num_threads64_"),
                 ("openblas_get_num_threads", "openblas_set_num_threads"))


class _OneBlasThread:
    """A context in which the OpenBLAS libraries loaded in this process (numpy's) run one
    thread, their counts restored after (found through /proc/self/maps, Linux; elsewhere, or
    with another BLAS, nothing changes). numpy's dense products otherwise spread over every
    core: the CTLE tests took 365 CPU-s for 113 s of wall, against 16 CPU-s on one thread."""

    def __enter__(self):
        import ctypes
        self.saved = []
        try:
            maps = Path("/proc/self/maps").read_text()
        except OSError:
            return self
        for lib in sorted(set(re.findall(r"(/\S*openblas\S*\.so\S*)", maps))):
            try:
                handle = ctypes.CDLL(lib)
            except OSError:
                continue
            for get, put in _BLAS_SYMBOLS:
                if hasattr(handle, get) and hasattr(handle, put):
                    self.saved.append((getattr(handle, put), int(getattr(handle, get)())))
                    getattr(handle, put)(1)
                    break
        return self

    def __exit__(self, *exc):
        for put, count in self.saved:
            put(count)
        return False
