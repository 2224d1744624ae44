import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
PATCHES = sorted(FAULTS.glob("*.patch"))
TARGET = re.compile(r"^\+\+\+ b/(\S+)$", re.M)


def git():
    path = shutil.which("git")
    if path is None:
        pytest.fail("git is not installed")
    return path


def preamble(patch):
    text = patch.read_text()
    start = text.find("diff --git ")
    assert start > 0, f"{patch.name} has no description before its diff"
    return text[:start]


def targets(patch):
    names = TARGET.findall(patch.read_text())
    assert names, f"{patch.name} changes no file"
    return names


def copy_targets(patch, folder):
    for name in targets(patch):
        source = ROOT / name
        assert source.is_file(), f"{patch.name} changes {name}, which is not in the tree"
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, folder / name)


def apply(patch, folder, *options):
    return subprocess.run([git(), "apply", *options, str(patch)], cwd=folder, capture_output=True, text=True)


def test_every_fault_has_a_patch():
    names = {patch.stem for patch in PATCHES}
    assert {"ctle_bias_diode_wide", "ctle_boost_switch_open", "read_train_region_bound"} <= names


@pytest.mark.parametrize("patch", PATCHES, ids=lambda patch: patch.stem)
def test_patch_says_it_is_a_test_bug(patch):
    first = preamble(patch).lstrip().splitlines()[0]
    assert first.startswith("This is a deliberate test bug")


@pytest.mark.parametrize("patch", PATCHES, ids=lambda patch: patch.stem)
def test_patch_applies_to_a_copy(patch, tmp_path):
    copy_targets(patch, tmp_path)
    check = apply(patch, tmp_path, "--check")
    assert check.returncode == 0, check.stderr

    # applied, the copy differs from the tree and a second pass is refused
    applied = apply(patch, tmp_path)
    assert applied.returncode == 0, applied.stderr
    assert any((tmp_path / name).read_text() != (ROOT / name).read_text() for name in targets(patch))
    assert apply(patch, tmp_path, "--check").returncode != 0


def test_stale_patch_is_refused(tmp_path):
    patch = FAULTS / "ctle_boost_switch_open.patch"
    copy_targets(patch, tmp_path)
    netlist = tmp_path / "circuits" / "ctle.spice"
    netlist.write_text(netlist.read_text().replace("xsc2 cs2 boost2 sn", "xsc2 cs2 boost2 sp"))
    assert apply(patch, tmp_path, "--check").returncode != 0


def test_patch_without_a_target_fails(tmp_path):
    patch = tmp_path / "empty.patch"
    patch.write_text("This is a deliberate test bug with no diff.\n")
    with pytest.raises(AssertionError):
        targets(patch)
