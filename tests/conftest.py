"""Test setup for the measurement library."""

import sys
from pathlib import Path

# Import mazlib from the benches folder
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
