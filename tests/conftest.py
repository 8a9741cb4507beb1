import sys
from pathlib import Path

# The project's model and bench code, importable from the tests.
ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT / "model", ROOT / "benches"):
    sys.path.insert(0, str(folder))
