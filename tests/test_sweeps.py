import math
import shutil
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from phalatch import spice
from phalatch.sizing import sweeps
from phalatch.sizing.sweeps import CacheError, SpiceError

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "strongarm.limits.toml"

# Kit notes, sg13_lv_nmos and sg13_lv_pmos at W = 1 um, L = 0.13 um
THRESHOLDS = {
    ("nmos", "tt"): 0.368,
    ("pmos", "tt"): 0.352,
    ("nmos", "ss_cold"): 0.485,
    ("pmos", "ss_cold"): 0.491,
}
SHORT_CHANNEL_UA = {0.13: 0.09, 0.2: 0.67, 0.3: 1.86, 0.5: 2.9}


class Refused(Exception):
    pass


def refuse(*args, **kwargs):
    raise Refused("ngspice was started")


@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    cache = tmp_path_factory.mktemp("kit")
    found = sweeps.devices(["nmos", "pmos"], [0.13], ["tt", "ss_cold"], cache=cache)
    found.update(sweeps.devices("nmos", [0.2, 0.3, 0.5], "ss_cold", cache=cache))
    return cache, found


def cache_file(cache, kind, l, corner):
    paths = list(Path(cache).glob(f"{kind}_{l:g}_{corner}_*.json"))
    assert len(paths) == 1, paths
    return paths[0]


def run_folder(cache, kind, l, corner):
    paths = list((Path(cache) / "runs").glob(f"{kind}_{l:g}_{corner}_*"))
    assert len(paths) == 1, paths
    return paths[0]


# Corner table
def test_corners_match_limits():
    entries = tomllib.loads(LIMITS.read_text())["corner"]
    table = {
        entry["name"]: sweeps.Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"])
        for entry in entries
    }
    assert len(table) == len(entries)
    assert table == sweeps.CORNERS
    assert list(table) == list(sweeps.CORNERS)


# Against the kit notes
@pytest.mark.parametrize("kind, corner", list(THRESHOLDS))
def test_threshold_matches_kit_notes(swept, kind, corner):
    _, found = swept
    assert found[(kind, 0.13, corner)].vth == pytest.approx(THRESHOLDS[(kind, corner)], abs=0.015)


def test_on_current_matches_kit_notes(swept):
    _, found = swept
    assert found[("nmos", 0.13, "tt")].id(1.2, 1.2) == pytest.approx(400e-6, rel=0.15)


def test_gate_capacitance_in_inversion(swept):
    _, found = swept
    short = found[("nmos", 0.13, "tt")]
    assert 1.7e-15 < short.cgg_on < 2.3e-15
    assert short.cgg_off < short.cgg_mid < short.cgg_on

    # The slope over L removes the overlap and fringe
    cold_short, cold_long = found[("nmos", 0.13, "ss_cold")], found[("nmos", 0.5, "ss_cold")]
    per_area = (cold_long.cgg_on - cold_short.cgg_on) / (0.5 - 0.13)
    assert per_area == pytest.approx(13e-15, rel=0.15)


def test_drain_capacitance_matches_kit_notes(swept):
    _, found = swept
    nmos = found[("nmos", 0.13, "tt")]
    assert nmos.cdd_off == pytest.approx(0.9e-15, rel=0.15)
    assert nmos.cdd_off < nmos.cdd_on


def test_reverse_short_channel_effect(swept):
    _, found = swept
    currents = []
    for l, expected_ua in SHORT_CHANNEL_UA.items():
        nmos = found[("nmos", l, "ss_cold")]
        current_ua = nmos.id(0.45, nmos.vdd / 2) * 1e6
        assert current_ua == pytest.approx(expected_ua, rel=0.1), l
        currents.append(current_ua)
    assert currents == sorted(currents)


# Slopes of the swept surface
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("vgs, vds", [(0.3, 0.6), (0.7, 0.05), (1.0, 0.6), (1.19, 1.19)])
def test_slopes_follow_current(swept, kind, vgs, vds):
    _, found = swept
    device = found[(kind, 0.13, "tt")]
    step = 0.002
    gm = (device.id(vgs + step, vds) - device.id(vgs - step, vds)) / (2 * step)
    gds = (device.id(vgs, vds + step) - device.id(vgs, vds - step)) / (2 * step)
    assert device.id(vgs, vds) > 0
    assert device.gm(vgs, vds) == pytest.approx(gm, rel=0.01)
    assert device.gds(vgs, vds) == pytest.approx(gds, rel=0.01)


@pytest.mark.parametrize("kind, corner, top", [("nmos", "tt", 1.2), ("pmos", "ss_cold", 1.1)])
def test_outside_grid_fails(swept, kind, corner, top):
    _, found = swept
    device = found[(kind, 0.13, corner)]
    assert device.id(top, top) > 0
    assert device.id(0, 0) == pytest.approx(0, abs=1e-12)
    for method in (device.id, device.gm, device.gds):
        for vgs, vds in ((top + 0.001, 0.5), (-0.001, 0.5), (0.5, top + 0.001), (0.5, -0.001)):
            with pytest.raises(ValueError, match="outside the swept grid"):
                method(vgs, vds)
    with pytest.raises(ValueError, match="must be a number"):
        device.id(float("nan"), 0.5)


def test_sweep_leaves_no_temporary_file(swept):
    cache, found = swept
    assert not list(Path(cache).glob("*.tmp"))
    assert len(list(Path(cache).glob("*.json"))) == len(found)


# Cache
def test_cached_device_starts_no_ngspice(swept, monkeypatch):
    cache, found = swept
    monkeypatch.setattr(spice, "run", refuse)
    assert sweeps.device("nmos", 0.13, "tt", cache=cache) == found[("nmos", 0.13, "tt")]
    assert sweeps.devices(["nmos", "pmos"], [0.13], ["tt", "ss_cold"], cache=cache) == {
        key: found[key] for key in [
            ("nmos", 0.13, "tt"), ("nmos", 0.13, "ss_cold"),
            ("pmos", 0.13, "tt"), ("pmos", 0.13, "ss_cold"),
        ]
    }


@pytest.mark.parametrize("part", ["model_bytes", "simulator_bytes", "ngspice_digest"])
def test_changed_model_or_ngspice_sweeps_again(swept, monkeypatch, part):
    cache, _ = swept
    original = getattr(sweeps, part)
    monkeypatch.setattr(sweeps, part, lambda kit: original(kit) + original(kit)[:1])
    monkeypatch.setattr(spice, "run", refuse)
    with pytest.raises(Refused):
        sweeps.device("nmos", 0.13, "tt", cache=cache)


def model_tree(root):
    models = root / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "cornerMOSlv.lib").write_text(".LIB mos_tt\n  .include cards.lib\n.ENDL mos_tt\n")
    (models / "cards.lib").write_text(".subckt dev d g s b\n.include 'parameters.lib'\n.ends\n")
    (models / "parameters.lib").write_text(".param vfbo = 1.0\n")
    return SimpleNamespace(root=root, name="nokit"), models


def test_model_key_follows_nested_includes(tmp_path):
    kit, models = model_tree(tmp_path)
    before = sweeps.model_bytes(kit)
    (models / "parameters.lib").write_text(".param vfbo = 1.01\n")
    assert sweeps.model_bytes(kit) != before


def test_missing_model_include_fails(tmp_path):
    kit, models = model_tree(tmp_path)
    (models / "parameters.lib").unlink()
    with pytest.raises(FileNotFoundError, match="cards.lib includes 'parameters.lib', which is missing"):
        sweeps.model_bytes(kit)


def garble_truncated(entry_text):
    return entry_text[: len(entry_text) // 2]


def garble_missing_threshold(entry_text):
    return entry_text.replace('"vth"', '"vth_old"')


def garble_text_value(entry_text):
    return entry_text.replace('"cgg_on": ', '"cgg_on": "zero", "unused": ', 1)


@pytest.mark.parametrize("garble, reason", [
    (lambda text: "not json at all", "garbled"),
    (garble_truncated, "garbled"),
    (garble_missing_threshold, "vth is None"),
    (garble_text_value, "cgg_on is 'zero'"),
    (lambda text: "[]", "expected a JSON object"),
    (lambda text: text.replace('"kind": "nmos"', '"kind": "pmos"'), "kind is 'pmos'"),
])
def test_garbled_cache_names_file(swept, tmp_path, monkeypatch, garble, reason):
    cache, _ = swept
    original = cache_file(cache, "nmos", 0.13, "tt")
    path = tmp_path / original.name
    path.write_text(garble(original.read_text()))
    monkeypatch.setattr(spice, "run", refuse)
    with pytest.raises(CacheError, match=reason) as caught:
        sweeps.device("nmos", 0.13, "tt", cache=tmp_path)
    assert str(path) in str(caught.value)


def test_short_table_row_is_garbled(swept, tmp_path, monkeypatch):
    cache, _ = swept
    original = cache_file(cache, "nmos", 0.13, "tt")
    path = tmp_path / original.name
    text = original.read_text()
    start = text.index('"gds": [[') + len('"gds": [[')
    path.write_text(text[:start] + text[text.index(", ", start) + 2:])
    monkeypatch.setattr(spice, "run", refuse)
    with pytest.raises(CacheError, match="gds is not a 49 by 49 table") as caught:
        sweeps.device("nmos", 0.13, "tt", cache=tmp_path)
    assert str(path) in str(caught.value)


# Faulty ngspice output
TABLES = ("grid.txt", "threshold.txt")


def fake_run(source, edits=None):
    """A runner that replays a real run's tables and log, with some of them edited or left out."""
    edits = edits or {}

    def run(text, folder, kit=None, timeout_s=600):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        for name in TABLES:
            table = edits.get(name, lambda text: text)((source / name).read_text())
            if table is not None:
                (folder / name).write_text(table)
        log = edits.get("log", lambda log: log)((source / "ngspice.log").read_text())
        return spice.RunResult(log, spice.parse_values(log))
    return run


def drop_line(prefix):
    return lambda log: "\n".join(line for line in log.splitlines() if not line.startswith(prefix))


def drop_last_row(text):
    return "\n".join(text.splitlines()[:-1])


def first_row(text):
    return text.splitlines()[0]


@pytest.mark.parametrize("edits, message", [
    ({"log": drop_line("cgg_mid =")}, "printed no cgg_mid"),
    ({"log": lambda log: log.replace("cdd_on = ", "cdd_on = -")}, "cdd_on .* not positive"),
    ({"grid.txt": lambda text: None}, "wrote no .*grid.txt"),
    ({"grid.txt": drop_last_row}, "misses 1 of the 2401"),
    ({"grid.txt": lambda text: text.replace("e", "x", 1)}, "expected numbers"),
    ({"threshold.txt": first_row}, "never reaches the threshold"),
])
def test_faulty_output_fails(swept, tmp_path, monkeypatch, edits, message):
    cache, _ = swept
    source = run_folder(cache, "nmos", 0.13, "tt")
    monkeypatch.setattr(spice, "run", fake_run(source, edits))
    with pytest.raises(SpiceError, match=message):
        sweeps.device("nmos", 0.13, "tt", cache=tmp_path)
    assert not list(tmp_path.glob("*.json"))


def test_stale_tables_are_not_read(swept, tmp_path, monkeypatch):
    cache, _ = swept
    source = run_folder(cache, "nmos", 0.13, "tt")
    shutil.copytree(source, tmp_path / "runs" / source.name)
    monkeypatch.setattr(spice, "run", fake_run(source, {name: lambda text: None for name in TABLES}))
    with pytest.raises(SpiceError, match="wrote no .*grid.txt"):
        sweeps.device("nmos", 0.13, "tt", cache=tmp_path)


def test_faithful_output_reads_back(swept, tmp_path, monkeypatch):
    cache, found = swept
    source = run_folder(cache, "nmos", 0.13, "tt")
    monkeypatch.setattr(spice, "run", fake_run(source))
    assert sweeps.device("nmos", 0.13, "tt", cache=tmp_path) == found[("nmos", 0.13, "tt")]


# Arguments
@pytest.mark.parametrize("kind, l, corner, message", [
    ("nmosx", 0.13, "tt", "unknown device kind 'nmosx'"),
    ("nmos", 0.15, "tt", "L = 0.15 um is not swept"),
    ("nmos", True, "tt", "is not swept"),
    ("nmos", 0.13, "nokit", "unknown corner 'nokit'"),
])
def test_bad_arguments(kind, l, corner, message, monkeypatch):
    monkeypatch.setattr(spice, "run", refuse)
    with pytest.raises(ValueError, match=message):
        sweeps.device(kind, l, corner)


def test_bad_worker_count(monkeypatch):
    monkeypatch.setattr(spice, "run", refuse)
    with pytest.raises(ValueError, match="workers"):
        sweeps.devices("nmos", 0.13, "tt", workers=0)


# Interpolation on a known surface
def synthetic_device():
    step, count = sweeps.GRID_STEP, 49

    def current(vgs, vds):
        return 1e-4 * math.exp(vgs) * math.tanh(4 * vds)

    def transconductance(vgs, vds):
        return current(vgs, vds)

    def output_conductance(vgs, vds):
        return 4e-4 * math.exp(vgs) / math.cosh(4 * vds) ** 2

    def table(function):
        return tuple(tuple(function(i * step, j * step) for j in range(count)) for i in range(count))

    device = sweeps.Device(
        kind="nmos", l=0.13, corner="tt", vdd=1.2, temp=27, vth=0.368,
        cgg_on=2e-15, cgg_mid=1.6e-15, cgg_off=1.3e-15, cdd_off=0.9e-15, cdd_on=1.1e-15,
        grid_step=step, id_grid=table(current), gm_grid=table(transconductance),
        gds_grid=table(output_conductance),
    )
    return device, current, transconductance, output_conductance


@pytest.mark.parametrize("vgs, vds", [
    (0.0125, 0.0125), (0.61, 0.013), (0.6, 0.6), (1.1875, 1.19), (0.333, 1.2),
])
def test_interpolation_on_known_surface(vgs, vds):
    device, current, transconductance, output_conductance = synthetic_device()
    assert device.id(vgs, vds) == pytest.approx(current(vgs, vds), rel=1e-4)
    assert device.gm(vgs, vds) == pytest.approx(transconductance(vgs, vds), rel=1e-3)
    assert device.gds(vgs, vds) == pytest.approx(output_conductance(vgs, vds), rel=1e-2)


def test_interpolation_meets_grid_nodes():
    device, current, transconductance, output_conductance = synthetic_device()
    for vgs, vds in ((0, 0.025), (0.5, 0.5), (1.2, 1.2), (1.2, 0)):
        assert device.id(vgs, vds) == pytest.approx(current(vgs, vds), rel=1e-12, abs=1e-18)
        assert device.gm(vgs, vds) == pytest.approx(transconductance(vgs, vds), rel=1e-9, abs=1e-18)
        assert device.gds(vgs, vds) == pytest.approx(output_conductance(vgs, vds), rel=1e-9)


# Threshold crossing
def test_threshold_interpolates_log_current():
    points = [(i * 0.01, 1e-9 * 10 ** (i * 0.01 / 0.08)) for i in range(60)]
    expected = 0.08 * math.log10(1e-7 / 1e-9)
    assert sweeps.threshold_voltage(points, 1e-7, "case") == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("points, expected", [
    ([(0.1, 1e-9), (0.2, 2e-7), (0.3, 5e-8), (0.4, 4e-7)], 0.1 + 0.1 * math.log(100) / math.log(200)),
    ([(0.1, 1e-9), (0.2, 5e-8), (0.3, 2e-7), (0.4, 4e-8)], 0.2 + 0.1 * math.log(2) / math.log(4)),
])
def test_threshold_takes_first_crossing(points, expected):
    assert sweeps.threshold_voltage(points, 1e-7, "case") == pytest.approx(expected)


def test_threshold_not_reached_fails():
    with pytest.raises(SpiceError, match="case never reaches the threshold current 1e-07 A"):
        sweeps.threshold_voltage([(0.1, 1e-9), (0.2, 9.9e-8)], 1e-7, "case")
