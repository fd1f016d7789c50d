import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="module")
def built():
    """A fresh ring3 GDS of the design file, under build/ since no GDS is written outside it."""
    (ROOT / "build").mkdir(exist_ok=True)
    with tempfile.TemporaryDirectory(dir=ROOT / "build") as name:
        gds = Path(name) / "ring3.gds"
        subprocess.run([sys.executable, "layout/ring3.py", "--out", str(gds)], cwd=ROOT, check=True,
                       capture_output=True)
        yield gds
