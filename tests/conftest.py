import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck from tests/cases in a fresh folder, with .param overrides."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")

    def run(deck, folder=None, replace=None, **params):
        folder = Path(folder or tmp_path)
        folder.mkdir(parents=True, exist_ok=True)
        text = (CASES / deck).read_text()
        for old, new in (replace or {}).items():
            text = text.replace(old, new)
        if params:
            line = ".param " + " ".join(f"{k}={v}" for k, v in params.items())
            text = text.replace("\n.control", "\n" + line + "\n.control", 1)
        (folder / deck).write_text(text)
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                                text=True, timeout=120)
        assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
        return folder

    return run
