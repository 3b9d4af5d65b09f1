# ============================================================================
# conftest.py  import path for the measurement package
# ============================================================================

import sys
from pathlib import Path

# The repository root is put on the path so that a bare pytest finds meas
# the same way python3 -m pytest does.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
