from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from phalatch import benches, kit
from phalatch.sizing import couplings, loop, search, sweeps, transient

CASES = Path(__file__).resolve().parent / "cases" / "sizing"
ADOPTED = couplings.read_adopted(CASES / "compact_q_wiring.toml")

# the compact floorplan's trial Q, drawn and extracted for these tests, and the wiring the loop read off it
Q = search.BASE
SS_COLD = benches.Corner("ss", 1.08, -40)
FF_HOT = benches.Corner("ff", 1.32, 125)


def simulated(bench, netlist, folder, corner):
    return benches.simulate(bench, netlist, folder, corner, post=benches.POSTS.get(bench))


# the model against the extracted latch

@pytest.fixture(scope="module")
def case(tmp_path_factory):
    """Trial Q's extracted netlist and its schematic netlist."""
    folder = tmp_path_factory.mktemp("q")
    netlist, _ = loop.draw_and_extract(Q, "9t", folder, kit.load())
    return netlist, folder / "layout" / "strongarm.spice"


@pytest.fixture(scope="module")
def delays(case, tmp_path_factory):
    """The delay bench at ss_cold on the case, with and without its wiring's resistance."""
    folder = tmp_path_factory.mktemp("delay")
    shorted = loop.without_resistance(case[0], folder / "shorted.spice")
    with ThreadPoolExecutor(2) as pool:
        full, bare = pool.map(lambda item: simulated(benches.DELAY, item[0], folder / item[1], SS_COLD),
                              [(case[0], "full"), (shorted, "shorted")])
    return max(full["delay_ps"]), max(bare["delay_ps"])


def test_delay_without_resistance_at_ss_cold(delays):
    """The lumped circuit alone against the netlist with its resistors shorted: 2% short on this case."""
    estimate = search.delay(Q, "ss_cold", couplings.Adopted(ADOPTED.wiring, 0.0, "")) * 1e12
    assert 0.95 < estimate / delays[1] < 1.03, f"{estimate:.0f} ps against {delays[1]:.0f} ps"


def test_resistance_share_of_the_delay(delays):
    """The wiring's resistance, the one term the model takes from the benches, as the case recorded it."""
    assert delays[0] / delays[1] - 1 == pytest.approx(ADOPTED.resistance, abs=0.01)
    assert 0.02 < ADOPTED.resistance < 0.08


def test_delay_with_resistance_at_ss_cold(delays):
    estimate = search.delay(Q, "ss_cold", ADOPTED) * 1e12
    assert 0.95 < estimate / delays[0] < 1.05, f"{estimate:.0f} ps against {delays[0]:.0f} ps"


def test_energy_at_ff_hot(case, tmp_path):
    estimate = search.energy(Q, "ff_hot", ADOPTED) * 1e15
    measured = simulated(benches.ENERGY, case[0], tmp_path, FF_HOT)["energy_fj"][0]
    assert 0.95 < estimate / measured < 1.05, f"{estimate:.0f} fJ against {measured:.0f} fJ"


def test_metastable_level_against_the_operating_point(case, tmp_path):
    """CLK high and both inputs at VCM: A where T1 and T2 carry the stack's current, and the outputs.

    The schematic is exactly symmetric, so its operating point stays on the balance; the extracted
    netlist's small imbalance lets it settle on one side.
    """
    level, outputs = search.metastable(Q, ADOPTED)
    values = simulated(CASES / "metastable.sp", case[1], tmp_path, benches.TYPICAL)
    assert level / 1.2 == pytest.approx(values["meta_a"][0], abs=0.02)
    assert outputs == pytest.approx(values["meta_outp"][0], abs=0.05)
    assert values["meta_outp"][0] < search.METASTABLE_AIM


# device data

def test_finger_width_blends_in_log_width():
    narrow, wide = (sweeps.device("nmos", 0.3, "tt", pre_layout=0, w=w) for w in (2.0, 4.0))
    middle = transient.device("nmos", 0.3, "tt", 2 * 2 ** 0.5)
    assert middle.id(0.6, 0.6) == pytest.approx((narrow.id(0.6, 0.6) + wide.id(0.6, 0.6)) / 2, rel=1e-9)
    assert narrow.id(0.6, 0.6) < middle.id(0.6, 0.6) < wide.id(0.6, 0.6)


@pytest.mark.parametrize("finger", [0.0, -1.0])
def test_finger_width_must_be_positive(finger):
    with pytest.raises(ValueError, match="finger width"):
        transient.device("nmos", 0.3, "tt", finger)


@pytest.mark.parametrize("w", [3.0, 0.0, True, "4"])
def test_unswept_width_fails(w):
    with pytest.raises(ValueError, match="finger width"):
        sweeps.devices("nmos", 0.13, "tt", pre_layout=0, w=w)


def test_body_effect_raises_the_threshold():
    body = sweeps.body("nmos", 0.3, "tt", 4.0)
    assert body.shift(0.0)[0] == pytest.approx(0.0, abs=1e-12)
    shift, slope = body.shift(0.3)
    assert 0.02 < shift < 0.08 and 0.05 < slope < 0.3


def test_fine_table_keeps_the_sweep():
    data = sweeps.device("pmos", 0.13, "ss_cold", pre_layout=0, w=2.0)
    table = transient.table("pmos", 0.13, "ss_cold", 2.0)
    for vgs, vds in ((0.6, 0.3), (0.8125, 0.4375), (1.0, 0.05)):
        assert table(vgs, vds)[0] == pytest.approx(data.id(vgs, vds), rel=0.01)


def test_meyer_channel_goes_with_the_region():
    saturated = transient.meyer(10e-15, 0.4, 0.03, 1.0, 1.0)
    triode = transient.meyer(10e-15, 0.4, 0.03, 1.0, 0.0)
    off = transient.meyer(10e-15, 0.4, 0.03, 0.1, 0.5)
    assert saturated[1] == 0.0 and 5e-15 < saturated[0] < 6.7e-15
    assert triode[0] == pytest.approx(triode[1])
    assert sum(off) < 0.01 * sum(triode)


def test_entry_of_another_width_is_refused(tmp_path, monkeypatch):
    import json

    from phalatch import spice

    sweeps.device("nmos", 0.13, "tt", pre_layout=0, w=2.0)
    original = next(sweeps.CACHE.glob("nmos_0.13_tt_extracted_w2_*.json"))
    entry = json.loads(original.read_text())
    entry["w"] = 4.0
    (tmp_path / original.name).write_text(json.dumps(entry))
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: pytest.fail("ngspice was started"))
    with pytest.raises(sweeps.CacheError, match="w is 4.0, expected 2.0"):
        sweeps.device("nmos", 0.13, "tt", cache=tmp_path, pre_layout=0, w=2.0)


def test_garbled_body_entry_fails(tmp_path, monkeypatch):
    from phalatch import spice

    sweeps.body("nmos", 0.3, "tt", 4.0)
    original = next(sweeps.CACHE.glob("body_nmos_0.3_tt_w4_*.json"))
    (tmp_path / original.name).write_text('{"vsb": [0.0, 0.1], "vth": [0.2]}')
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: pytest.fail("ngspice was started"))
    with pytest.raises(sweeps.CacheError, match="garbled"):
        sweeps.body("nmos", 0.3, "tt", 4.0, cache=tmp_path)
