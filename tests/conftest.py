import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def ngspice_outputs(tmp_path_factory):
    """The files that ngspice writes for the test decks in tests/cases, made once a session.

    wrdata_rc.txt keeps the header and first 40 rows of the transient, and noise_rc.txt is the whole spectrum;
    both are written with ten digits, as the benches' own .spiceinit sets them.
    """
    folder = tmp_path_factory.mktemp("ngspice")
    (folder / ".spiceinit").write_text("set numdgt=10\n")
    for deck in ("wrdata_rc.sp", "noise_rc.sp"):
        shutil.copy(CASES / deck, folder / deck)
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
        assert done.returncode == 0, f"ngspice on {deck}: {done.stdout[-2000:]}{done.stderr[-2000:]}"
    rows = (folder / "wrdata_full.txt").read_text().splitlines(keepends=True)
    (folder / "wrdata_rc.txt").write_text("".join(rows[:41]))
    return folder
