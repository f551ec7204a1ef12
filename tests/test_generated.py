import shutil
import subprocess
import sys
from pathlib import Path

import pytest


@pytest.mark.parametrize("command, sources, written", [
    (["-m", "model.residue_levels"], ["model/__init__.py", "model/residue_levels.py"],
     ["benches/residue_levels.inc", "benches/residue_window_levels.inc"]),
    (["rtl/make_slope_rom.py"], ["rtl/make_slope_rom.py"], ["rtl/slope_rom.svh"]),
])
def test_generated_files_match_their_generator(tmp_path, command, sources, written):
    for path in [*sources, *written]:
        (tmp_path / Path(path).parent).mkdir(parents=True, exist_ok=True)
    for path in sources:
        shutil.copy(path, tmp_path / path)
    subprocess.run([sys.executable, *command], cwd=tmp_path, check=True)
    for path in written:
        assert (tmp_path / path).read_text() == Path(path).read_text(), path
