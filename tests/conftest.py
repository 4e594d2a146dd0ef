"""Test set-up: the benches' modules are imported by name, as the benches import them."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
