import os
from pathlib import Path

# The solver's matrices are a few rows wide and every stage runs one process for each core, so numpy's BLAS
# threads only contend for the cores. The limit must be set before numpy is first imported.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parent.parent
