"""The rest sweep's patches and count codes, on the product's own sources"""

import re
import shutil
import subprocess

import pytest

from measure.waveform import MeasurementError
from model.rest_sweep import PATCH, ROOT, SHIFT_PATCH, level


def test_level_is_the_thermometer_code_of_the_count():
    assert level(1) == "0000"
    assert level(12) == "07ff"
    assert level(16) == "7fff"
    with pytest.raises(MeasurementError):
        level(0)
    with pytest.raises(MeasurementError):
        level(17)


def test_reset_count_of_the_product_is_the_code_of_its_documented_count():
    # The sweep writes level(count) where the product resets level; the product resets to 12
    text = (ROOT / "rtl" / "slice_ctrl.sv").read_text()
    assert re.search(r"level\s+<= 15'h" + level(12) + ";", text)


@pytest.mark.parametrize("patch, placeholder, value, files", [
    (PATCH, "@LEVEL@", "03ff", ["rtl/slice_ctrl.sv", "benches/tone.sp"]),
    (SHIFT_PATCH, "@SHIFT@", "2.0000", ["spice/rind_flash.spice"]),
])
def test_patch_applies_to_a_copy_of_the_product(tmp_path, patch, placeholder, value, files):
    for name in files:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, tmp_path / name)
    text = patch.read_text()
    assert placeholder in text
    result = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch"], cwd=tmp_path,
                            input=text.replace(placeholder, value), capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    changed = {name: (tmp_path / name).read_text() for name in files}
    assert any(value in text for text in changed.values())
    for name in files:
        assert changed[name] != (ROOT / name).read_text()
