# ==============================================================================
# conftest.py        Test paths for the Menip model and benches
# ==============================================================================

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
for folder in ("model", "channel"):
    path = str(ROOT / folder)
    if path not in sys.path:
        sys.path.insert(0, path)
