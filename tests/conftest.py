import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

# The tests import haalf from this checkout, which is never installed
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    """The reader's raw files, made by ngspice from tests/cases/rc_raw.cir and garbled by make_garbled_raw.py."""
    folder = tmp_path_factory.mktemp("cases")
    shutil.copy(CASES / "rc_raw.cir", folder)
    result = subprocess.run(["ngspice", "-b", "rc_raw.cir"], cwd=folder, capture_output=True, text=True, timeout=120)
    made = ["rc_ac_ascii.raw", "rc_ac_binary.raw", "rc_tran_binary.raw", "rc_noise_ascii.raw", "rc_noise_binary.raw"]
    missing = [name for name in made if not (folder / name).is_file()]
    if result.returncode != 0 or missing:
        raise RuntimeError(f"ngspice did not make {missing} (exit {result.returncode}): {result.stderr[-1000:]}")

    spec = importlib.util.spec_from_file_location("make_garbled_raw", CASES / "make_garbled_raw.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.main(folder)
    return folder
