"""Test settings."""

import os

# Keep numpy on one thread. OpenBLAS otherwise starts a thread per core, which spins on the
# small matrices of the model and took about five times the CPU of one thread.
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS"):
    os.environ.setdefault(name, "1")
