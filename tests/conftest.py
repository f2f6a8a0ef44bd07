# ==============================================================================
# conftest.py            Test paths and shared fixtures
# ==============================================================================

import sys
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
sys.path[:0] = [str(ROOT), str(TESTS)]

from lysro import design  # noqa: E402

DEFAULT_DESIGN = ROOT / "designs" / "rosc7.toml"


@pytest.fixture
def default_text():
    return DEFAULT_DESIGN.read_text()


@pytest.fixture
def write_design(tmp_path, default_text):
    """Write the default design with some lines replaced, and return its path."""
    def make(*replacements, name="case.toml"):
        text = default_text
        for old, new in replacements:
            assert old in text, old
            text = text.replace(old, new, 1)
        path = tmp_path / name
        path.write_text(text)
        return path
    return make


@pytest.fixture
def default_design():
    return design.load(DEFAULT_DESIGN)
