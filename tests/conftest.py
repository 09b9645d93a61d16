import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
DECKS = ("rc_ac.spice", "rc_tran.spice", "attenuator_ac.spice")
SIMULATED = ("rc_ac.raw", "rc_tran.raw", "attenuator_p1.raw", "attenuator_p2.raw")


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    """The hand-typed cases beside the raw files that ngspice writes from the decks here."""
    folder = tmp_path_factory.mktemp("cases")
    for path in CASES.iterdir():
        if path.is_dir():
            shutil.copytree(path, folder / path.name)
        else:
            shutil.copy(path, folder)
    for deck in DECKS:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
        if result.returncode != 0:
            raise RuntimeError(f"ngspice failed on {deck}: {result.stderr[-500:]}")
    for name in SIMULATED:
        if not (folder / name).is_file():
            raise RuntimeError(f"ngspice wrote no {name}")

    # a file cut off in the middle of point 27
    lines = (folder / "rc_tran.raw").read_text().splitlines(keepends=True)
    (folder / "truncated_tran.raw").write_text("".join(lines[:150]))
    return folder
