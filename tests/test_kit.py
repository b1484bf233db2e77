import os

import pytest

from phalatch import kit as kits
from phalatch.kit import KitError, check_device


def test_unknown_kit_name_is_refused():
    with pytest.raises(KitError, match="nokit"):
        kits.load(name="nokit")


def test_missing_pdk_root_is_refused(tmp_path):
    absent = tmp_path / "absent"
    with pytest.raises(KitError, match=str(absent)):
        kits.load(pdk_root=absent)


@pytest.mark.parametrize("w_um, l_um", [(0.15, 0.13), (0.1 + 0.05, 0.13), (1.0, 0.13), (0.5, 0.26)])
def test_device_limits_accept(w_um, l_um):
    for model in kits.DEVICES:
        check_device(model, w_um, l_um)


@pytest.mark.parametrize(
    "model, w_um, l_um, message",
    [
        ("sg13_lv_nmos", 0.145, 0.13, r"W = 0.145 um .*W >= 0.15 um"),
        ("sg13_lv_pmos", 0.145, 0.13, r"W = 0.145 um .*W >= 0.15 um"),
        ("sg13_lv_nmos", 1.0, 0.125, r"L = 0.125 um .*L >= 0.13 um"),
        ("sg13_lv_pmos", 1.0, 0.125, r"L = 0.125 um .*L >= 0.13 um"),
        ("sg13_lv_nmos", 0.152, 0.13, r"W = 0.152 um is off the 0.005 um grid"),
        ("sg13_lv_nmos", 1.0, 0.1325, r"L = 0.1325 um is off the 0.005 um grid"),
        ("sg13_hv_nmos", 1.0, 0.13, r"unknown device model 'sg13_hv_nmos'"),
        ("nmos", 1.0, 0.13, r"unknown device model 'nmos'"),
    ],
)
def test_device_limits_refuse(model, w_um, l_um, message):
    with pytest.raises(ValueError, match=message):
        check_device(model, w_um, l_um)


def test_layer_numbers(kit):
    assert kit.layer("Metal1.pin") == (8, 2)
    assert kit.layer("Metal1", "pin") == (8, 2)
    assert kit.layer("Metal1") == (8, 0)
    assert kit.layer("Metal1.text") == (8, 25)
    assert kit.layer("Activ") == (1, 0)
    with pytest.raises(KitError, match="Metal9.pin"):
        kit.layer("Metal9.pin")


def test_rules_are_floats(kit):
    assert kit.rules["Cnt_a"] == pytest.approx(0.16)
    assert kit.rules["M1_b"] == pytest.approx(0.18)
    assert all(isinstance(value, float) for value in kit.rules.values())


def test_env_overrides_foreign_kit(kit):
    base = {"PDK": "sky130A", "HOME": "/home/designer"}
    env = kit.env(base)
    assert env["PDK"] == "ihp-sg13g2"
    assert env["PDK_ROOT"] == str(kit.root.parent)
    assert env["KLAYOUT_PATH"] == str(kit.klayout_path)
    assert env["OMP_NUM_THREADS"] == "1"
    assert env["HOME"] == "/home/designer"
    assert base["PDK"] == "sky130A"
    assert kit.env()["PATH"] == os.environ["PATH"]


def test_copied_kit_loads(kit, kit_copy):
    copy = kits.load(pdk_root=kit_copy)
    assert copy.root == kit_copy / "ihp-sg13g2"
    assert copy.layer("Metal1.pin") == (8, 2)


def test_garbled_layer_map_is_refused(kit_copy):
    layer_map = kit_copy / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map"
    lines = layer_map.read_text().splitlines()
    lines.insert(40, "Metal9           NET,PIN                      8")
    layer_map.write_text("\n".join(lines) + "\n")
    with pytest.raises(KitError, match=rf"{layer_map}:41: expected"):
        kits.load(pdk_root=kit_copy)


def test_missing_layer_map_is_refused(kit_copy):
    layer_map = kit_copy / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map"
    layer_map.unlink()
    with pytest.raises(KitError, match=str(layer_map)):
        kits.load(pdk_root=kit_copy)
