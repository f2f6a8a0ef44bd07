# ==============================================================================
# test_pass_w_cut.py     Pass device fault patch on a copy of the design
# ==============================================================================

import shutil
import subprocess

from conftest import DEFAULT_DESIGN, ROOT
from lysro import design

PATCH = ROOT / "tests" / "faults" / "pass_w_cut.patch"


def test_patch_cuts_the_follower(tmp_path):
    assert PATCH.read_text().startswith("This is a deliberate test bug.")

    copy = tmp_path / "designs" / DEFAULT_DESIGN.name
    copy.parent.mkdir()
    shutil.copyfile(DEFAULT_DESIGN, copy)
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(PATCH)], cwd=tmp_path, check=True)

    before = design.load(DEFAULT_DESIGN).regulator.pass_fet
    after = design.load(copy).regulator.pass_fet
    assert (after.w, after.l, after.count) == (0.42, before.l, 2)
