"""Test set-up: the benches' modules are imported by name, as the benches import them, and the
model as a package from the project root."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
