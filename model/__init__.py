import os

# One BLAS thread, set before numpy loads: the 3 x 3 solves gain nothing from more, and the cores are shared.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
