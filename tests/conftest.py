# ---------------------------------------------------------------------------
# conftest.py   shared fixtures of the pytest suite
# ---------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def resistor_wave(tmp_path_factory):
    """ngspice run of tests/cases/resistor_sine.sp; a missing ngspice fails the tests that use it."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("resistor")
    output = folder / "resistor.txt"
    deck = (CASES / "resistor_sine.sp").read_text().replace("$outfile", str(output))
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        pytest.fail(f"ngspice failed on resistor_sine.sp:\n{result.stdout}\n{result.stderr}")
    return output
