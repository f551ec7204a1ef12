import shutil
import subprocess
import sys
from pathlib import Path

import pytest


@pytest.mark.parametrize("generator, written", [
    ("benches/residue_levels.py", "benches/residue_levels.inc"),
    ("rtl/make_slope_rom.py", "rtl/slope_rom.svh"),
])
def test_generated_file_matches_its_generator(tmp_path, generator, written):
    (tmp_path / Path(generator).parent).mkdir(parents=True)
    (tmp_path / Path(written).parent).mkdir(parents=True, exist_ok=True)
    shutil.copy(generator, tmp_path / generator)
    subprocess.run([sys.executable, generator], cwd=tmp_path, check=True)
    assert (tmp_path / written).read_text() == Path(written).read_text()
