import sys
from pathlib import Path

# The project's model, bench and layout-side code, importable from the tests.
ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT / "model", ROOT / "benches", ROOT / "layout"):
    sys.path.insert(0, str(folder))
