# ==============================================================================
# conftest.py            Test paths and shared fixtures
# ==============================================================================

import sys
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
sys.path[:0] = [str(ROOT), str(TESTS)]

import json  # noqa: E402
import re  # noqa: E402
import subprocess  # noqa: E402

from lysro import design, sizer  # noqa: E402
from lysro.design import RegulatorSizes  # noqa: E402

DEFAULT_DESIGN = ROOT / "designs" / "rosc7.toml"

# Sizes for tests of the drawers and netlister, which need no sizing run
LOAD_LENGTH = 1.07
REGULATOR_SIZES = RegulatorSizes(load_l=1.0, sink_count=7, filter_side=28.1,
                                 compensation_side=25.35, decoupling_side=28.7)


def run_standin(folder, bench, title, params, standin, spiceinit="set num_threads=1\n"):
    """A bench deck on a stand-in cell, as signoff assembles it: the title,
    the .param lines, the stand-in and the deck's body. Returns (exit
    status, output, printed figures)."""
    body = Path(bench).read_text().splitlines()[1:]
    lines = [f"* {title}", *params, f".include {standin}", *body]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(spiceinit)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE)}
    return result.returncode, output, figures


def sized_load(path, length=LOAD_LENGTH, regulator=REGULATOR_SIZES):
    """A design file read and given the derived sizes, as the sizer would."""
    return sizer.with_regulator_sizes(sizer.with_load_length(design.load(path), length),
                                      regulator)


def write_sizes(path, build, length=LOAD_LENGTH, regulator=REGULATOR_SIZES):
    """A sizes file for the design at path, as if the sizer had run."""
    loaded = design.load(path)
    target = sizer.sizes_path(loaded, build)
    target.parent.mkdir(parents=True, exist_ok=True)
    sizes = {"ring.load.length": length}
    sizes.update({key: getattr(regulator, field)
                  for key, field in sizer.REGULATOR_KEYS.items()})
    target.write_text(json.dumps({"stamp": sizer.stamp(loaded), "sizes": sizes}))
    return target


@pytest.fixture
def default_text():
    return DEFAULT_DESIGN.read_text()


def replaced_copy(text, folder, replacements, name):
    """Write text with some lines replaced into folder, and return its path."""
    for old, new in replacements:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = folder / name
    path.write_text(text)
    return path


@pytest.fixture
def write_design(tmp_path, default_text):
    """Write the default design with some lines replaced, and return its path."""
    def make(*replacements, name="case.toml"):
        return replaced_copy(default_text, tmp_path, replacements, name)
    return make


@pytest.fixture
def default_design():
    return sized_load(DEFAULT_DESIGN)


@pytest.fixture(scope="session")
def sized_build(tmp_path_factory):
    """One size step on the default design: its build folder and printout."""
    build = tmp_path_factory.mktemp("sized")
    result = subprocess.run([sys.executable, "-m", "lysro", "size", str(DEFAULT_DESIGN),
                             "--build", str(build)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return build, result.stdout


def drawn_twice(draw, folder):
    """GDS bytes of two drawings by draw(), written without timestamps."""
    import klayout.db as db

    written = []
    for name in ("first", "second"):
        layout, _ = draw()
        path = folder / f"{name}.gds"
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        layout.write(str(path), options)
        written.append(path.read_bytes())
    return written


@pytest.fixture(scope="session")
def adc_sized(tmp_path_factory):
    """One size step of the converter: its build folder, sizes file and printout."""
    build = tmp_path_factory.mktemp("adc_sized")
    result = subprocess.run([sys.executable, "-m", "lysro", "size",
                             str(ROOT / "designs" / "adc8.toml"), "--build", str(build)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    record = json.loads((build / "adc8" / "sizes.json").read_text())
    return build, record, result.stdout
