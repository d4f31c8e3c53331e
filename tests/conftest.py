# Package path for the tests
import sys
from pathlib import Path

PYTHON = str(Path(__file__).resolve().parent.parent / "python")
if PYTHON not in sys.path:
    sys.path.insert(0, PYTHON)
