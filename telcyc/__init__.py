# ==============================================================================
# telcyc: Telcyc converter support package
# ==============================================================================

import os

# One thread a process: the benches already run side by side on every core, and OpenBLAS
# would otherwise spread each matrix product over all of them. Set before NumPy loads.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
