import shutil

import pytest

from phalatch import kit as kits


@pytest.fixture(scope="session")
def kit():
    return kits.load()


@pytest.fixture
def kit_copy(kit, tmp_path):
    pdk_root = tmp_path / "pdk"
    shutil.copytree(kit.klayout_path, pdk_root / kit.name / "libs.tech" / "klayout")
    return pdk_root
