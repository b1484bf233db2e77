import subprocess
import threading

import klayout.db as db
import pytest

from phalatch import kit as kits
from phalatch.devices import Cache, DeviceError, Request

NMOS = Request.make("nmos", w="2u", l="0.13u", ng="2")
PMOS = Request.make("pmos", w="1u", l="0.13u", ng="1")


@pytest.fixture
def klayout_runs(monkeypatch):
    runs = []
    launch = subprocess.run

    def counted(command, *args, **kwargs):
        if "klayout" in str(command[0]) and "-r" in command:
            runs.append(command)
        return launch(command, *args, **kwargs)

    monkeypatch.setattr(subprocess, "run", counted)
    return runs


@pytest.fixture(scope="module")
def serial(kit, tmp_path_factory):
    cache = Cache(kit, tmp_path_factory.mktemp("serial"))
    return cache, cache.evaluate([NMOS, PMOS])


def test_request_is_canonical():
    assert Request.make("nmos", ng=2, l="0.13u", w="2u") == NMOS
    assert len({NMOS, Request.make("nmos", w="2u", ng="2", l="0.13u")}) == 1
    assert NMOS.cell_name == "nmos_w2u_l0p13u_ng2"
    with pytest.raises(TypeError, match="'2u'"):
        Request.make("nmos", w=2e-6)


def test_evaluation_gives_one_cell_with_shapes(serial):
    _, paths = serial
    layout = db.Layout()
    layout.read(str(paths[NMOS]))
    tops = list(layout.top_cells())
    assert [cell.name for cell in tops] == ["nmos_w2u_l0p13u_ng2"]
    metal1 = layout.find_layer(8, 0)
    gate = layout.find_layer(5, 0)
    assert metal1 is not None and gate is not None
    assert not tops[0].shapes(metal1).is_empty()
    assert not tops[0].shapes(gate).is_empty()


def test_cached_device_starts_no_klayout(kit, serial, klayout_runs):
    cache, paths = serial
    assert cache.evaluate([NMOS, PMOS]) == paths
    assert Cache(kit, cache.folder).evaluate([PMOS, NMOS]) == paths

    layout = db.Layout()
    cell = cache.load(layout, NMOS)
    assert cell.name == "nmos_w2u_l0p13u_ng2"
    assert not cell.bbox().empty()
    assert cache.load(layout, NMOS).cell_index() == cell.cell_index()
    assert cache.load(layout, PMOS).name == "pmos_w1u_l0p13u_ng1"
    assert klayout_runs == []


def test_changed_pcell_library_evaluates_again(kit, kit_copy, serial, klayout_runs):
    cache, paths = serial
    copy = kits.load(pdk_root=kit_copy)
    assert Cache(copy, cache.folder).key(NMOS) == cache.key(NMOS)

    # Turn the last character of the banner comment into another one
    source = copy.pcell_library / "ihp" / "nmos_code.py"
    data = bytearray(source.read_bytes())
    end = data.index(b"\n") - 1
    assert data[end:end + 1] == b"#"
    data[end] = ord("=")
    source.write_bytes(bytes(data))

    changed = Cache(copy, cache.folder)
    assert changed.key(NMOS) != cache.key(NMOS)
    path = changed.evaluate([NMOS])[NMOS]
    assert path != paths[NMOS] and path.stat().st_size > 0
    assert len(klayout_runs) == 1


@pytest.mark.parametrize("content", [b"\x00\x06garbage" * 40, b""], ids=["garbage", "empty"])
def test_broken_cached_device_is_refused(kit, serial, tmp_path, klayout_runs, content):
    _, paths = serial
    cache = Cache(kit, tmp_path / "devices")
    cache.folder.mkdir()
    broken = cache.path(NMOS)
    assert broken.name == paths[NMOS].name
    broken.write_bytes(content)

    with pytest.raises(DeviceError, match=str(broken)):
        cache.evaluate([NMOS])
    with pytest.raises(DeviceError, match=str(broken)):
        cache.load(db.Layout(), NMOS)
    assert broken.read_bytes() == content
    assert klayout_runs == []


def test_unknown_pcell_leaves_nothing(kit, tmp_path):
    cache = Cache(kit, tmp_path / "devices")
    with pytest.raises(DeviceError) as caught:
        cache.evaluate([Request.make("nmosx", w="1u", l="0.13u")])
    assert "nmosx" in caught.value.log
    assert sorted(path.name for path in cache.folder.iterdir()) == [".lock"]


def test_timed_out_run_leaves_nothing(kit, tmp_path):
    cache = Cache(kit, tmp_path / "devices", timeout_s=0.05)
    with pytest.raises(DeviceError, match="timed out"):
        cache.evaluate([NMOS])
    assert list(cache.folder.glob("*.gds")) == []
    assert list(cache.folder.glob(".evaluate-*")) == []


def test_parallel_builds_match_serial(kit, serial, tmp_path):
    _, paths = serial
    folder = tmp_path / "devices"
    results, errors = [], []

    def build():
        try:
            results.append(Cache(kit, folder).evaluate([NMOS, PMOS]))
        except Exception as error:
            errors.append(error)

    threads = [threading.Thread(target=build) for _ in range(2)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()

    assert errors == []
    assert results[0] == results[1]
    for request, path in results[0].items():
        assert path.read_bytes() == paths[request].read_bytes()
    assert sorted(path.name for path in folder.iterdir()) == sorted(
        [".lock"] + [path.name for path in paths.values()]
    )
