import os

import pytest

from phalatch import spice
from phalatch.spice import SpiceError

OPERATING_POINT = """\
* sg13_lv_nmos at vgs = vds = 1.2 V
.lib cornerMOSlv.lib mos_tt
vd d 0 1.2
vg g 0 1.2
xm1 d g 0 0 {model} w=1u l=0.13u
.op
.control
run
let id_ua = -i(vd) * 1e6
print id_ua
.endc
.end
"""

RC_STEP = """\
* rc step with a measurement
vin in 0 pulse(0 1.2 1n 100p 100p 5n 10n)
r1 in out 1k
c1 out 0 1p
.tran {step} {stop}
.meas tran tdelay trig v(in) val=0.6 rise=1 targ v(out) val={target} rise=1
.end
"""


def test_operating_point_under_foreign_pdk(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "sky130A")
    monkeypatch.setenv("OMP_NUM_THREADS", "8")
    result = spice.run(OPERATING_POINT.format(model="sg13_lv_nmos"), tmp_path, kit)
    assert 200 < result.values["id_ua"] < 800
    copied = (tmp_path / ".spiceinit").read_text()
    assert copied.startswith(kit.spiceinit.read_text().rstrip("\n"))
    assert copied.splitlines()[-1] == "set num_threads=1"
    assert os.environ["PDK"] == "sky130A"


def test_unknown_model_is_an_error(kit, tmp_path):
    with pytest.raises(SpiceError) as caught:
        spice.run(OPERATING_POINT.format(model="sg13_lv_nmosx"), tmp_path, kit)
    assert "sg13_lv_nmosx" in caught.value.log


def test_measurement_is_read(kit, tmp_path):
    result = spice.run(RC_STEP.format(step="10p", stop="10n", target="0.6"), tmp_path, kit)
    assert result.values["tdelay"] == pytest.approx(693e-12, rel=0.02)


def test_failed_measurement_gives_no_zero(kit, tmp_path):
    with pytest.raises(SpiceError, match="tdelay"):
        spice.run(RC_STEP.format(step="10p", stop="10n", target="5"), tmp_path, kit)


def test_slow_run_times_out(kit, tmp_path):
    with pytest.raises(SpiceError, match="timed out"):
        spice.run(RC_STEP.format(step="1f", stop="1m", target="0.6"), tmp_path, kit, timeout_s=1)


def test_value_lines():
    log = "\n".join([
        "id_ua = 4.005261e+02",
        "v(d) = 1.200000e+00",
        "delay_ps = 3.512e+02",
        "tdelay              =  3.51234e-10 targ=  3.6e-10 trig=  1e-11",
        "Stack = 0 bytes.",
        "Total elapsed time (seconds) = 0.135",
        "tbad = failed",
        "vd#branch                        -4.00526e-04",
    ])
    assert spice.parse_values(log) == {
        "id_ua": 400.5261,
        "v(d)": 1.2,
        "delay_ps": 351.2,
        "tdelay": 3.51234e-10,
    }
