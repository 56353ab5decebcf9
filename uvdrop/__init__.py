"""Re-characterisation of ASAP7 cells at supply-droop corners."""

import os

# keep numerical libraries on one thread so a job is one core, as make schedules it
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

__version__ = "0.1.0"
