# Datasheet test setup

import os
from pathlib import Path

# Keep matplotlib's cache inside build/ when pytest runs outside make, because CI has an empty HOME
os.environ.setdefault("MPLCONFIGDIR", str(Path(__file__).resolve().parents[2] / "build" / "matplotlib"))
