"""Measurements for the smidge-baseband benches."""

import os

# keep numpy's BLAS on one thread, since signoff runs one bench per core
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
