import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CONFIG = ROOT / "signoff" / "strongarm.toml"
VARIANT = "9t"
LAYOUT = f"build/strongarm_{VARIANT}/strongarm.gds"


def geometry_faults():
    faults = tomllib.loads(CONFIG.read_text())["fault"]
    return [fault for fault in faults if "check-geometry" in fault.get("command", "")]


def shell(command, cwd):
    command = command.replace("$variant", VARIANT)
    return subprocess.run(["bash", "-eo", "pipefail", "-c", command], cwd=cwd, capture_output=True, text=True,
                          timeout=600)


def copy_project(target):
    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, text=True, check=True)
    for name in filter(None, listed.stdout.split("\0")):
        source = ROOT / name
        if source.is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target / name)
    return target


@pytest.fixture(scope="module")
def clean_copy(tmp_path_factory):
    """The project with only the 9T latch built, as a sign-off run of the 9T leaves it."""
    copy = copy_project(tmp_path_factory.mktemp("clean") / "main")
    built = shell(f"make layout VARIANT={VARIANT}", copy)
    assert built.returncode == 0, built.stdout + built.stderr
    assert (copy / LAYOUT).is_file()
    assert not (copy / "build" / "prim_cells").exists() and not (copy / "build" / "strongarm_11t").exists()
    return copy


def test_geometry_faults_are_entered():
    assert {fault["name"] for fault in geometry_faults()} == {"no_guard_ring", "no_dummies"}


def test_named_layouts_alone_are_checked(clean_copy):
    fault = geometry_faults()[0]
    result = shell(fault["command"], clean_copy)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.count(": clean, ") == 1


def test_whole_check_fails_on_the_layouts_not_built(clean_copy):
    result = shell("make check-geometry", clean_copy)
    assert result.returncode != 0


@pytest.mark.parametrize("name", ["no_guard_ring", "no_dummies"])
def test_fault_found_with_only_its_latch_built(clean_copy, tmp_path, name):
    fault = next(fault for fault in geometry_faults() if fault["name"] == name)
    copy = tmp_path / "main"
    shutil.copytree(clean_copy, copy, symlinks=True)
    patch = ROOT / fault["patch"].replace("$variant", VARIANT)
    patched = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    built = shell(fault["build"], copy)
    assert built.returncode == 0, built.stdout + built.stderr
    result = shell(fault["command"], copy)
    assert result.returncode != 0
    assert fault["says"] in result.stdout + result.stderr
