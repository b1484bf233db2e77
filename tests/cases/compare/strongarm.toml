# The rows of both latch runs that the comparison reads, at three corners
include = ["tests/cases/compare/strongarm.limits.toml", "tests/cases/compare/datasheet_$variant.toml"]
name = "strongarm-$variant"

[vars]
variant = "9t"

[[spec]]
name = "vdiff_delay_1mv"
figure = "vdiff.delay_1mv_ps"
stretch = true
unit = "ps"

[[spec]]
name = "vdiff_delay_2mv"
figure = "vdiff.delay_2mv_ps"
stretch = true
unit = "ps"
corners = ["tt"]
reason = "the sweep runs at the typical corner only"

[[spec]]
name = "vdiff_delay_5mv"
figure = "vdiff.delay_5mv_ps"
stretch = true
unit = "ps"
corners = ["tt"]
reason = "the sweep runs at the typical corner only"

[[spec]]
name = "vdiff_delay_10mv"
figure = "vdiff.delay_10mv_ps"
stretch = true
unit = "ps"
corners = ["tt"]
reason = "the sweep runs at the typical corner only"

[[spec]]
name = "vdiff_delay_20mv"
figure = "vdiff.delay_20mv_ps"
stretch = true
unit = "ps"
corners = ["tt"]
reason = "the sweep runs at the typical corner only"

[[spec]]
name = "vdiff_delay_50mv"
figure = "vdiff.delay_50mv_ps"
stretch = true
unit = "ps"
corners = ["tt"]
reason = "the sweep runs at the typical corner only"

[[spec]]
name = "vdiff_delay_100mv"
figure = "vdiff.delay_100mv_ps"
stretch = true
unit = "ps"

[[spec]]
name = "vdiff_energy_1mv"
figure = "vdiff.energy_1mv_fj"
stretch = true
unit = "fJ"

[[spec]]
name = "vdiff_energy_2mv"
figure = "vdiff.energy_2mv_fj"
stretch = true
unit = "fJ"
corners = ["tt"]
reason = "the sweep runs at the typical corner only"

[[spec]]
name = "vdiff_energy_5mv"
figure = "vdiff.energy_5mv_fj"
stretch = true
unit = "fJ"
corners = ["tt"]
reason = "the sweep runs at the typical corner only"

[[spec]]
name = "vdiff_energy_10mv"
figure = "vdiff.energy_10mv_fj"
stretch = true
unit = "fJ"
corners = ["tt"]
reason = "the sweep runs at the typical corner only"

[[spec]]
name = "vdiff_energy_20mv"
figure = "vdiff.energy_20mv_fj"
stretch = true
unit = "fJ"
corners = ["tt"]
reason = "the sweep runs at the typical corner only"

[[spec]]
name = "vdiff_energy_50mv"
figure = "vdiff.energy_50mv_fj"
stretch = true
unit = "fJ"
corners = ["tt"]
reason = "the sweep runs at the typical corner only"

[[spec]]
name = "vdiff_energy_100mv"
figure = "vdiff.energy_100mv_fj"
stretch = true
unit = "fJ"

[[spec]]
name = "vcm_edp_0p4"
figure = "vcm.edp_vcm0p4_fj_ps"
stretch = true
unit = "fJ ps"
corners = ["tt"]
reason = "the sweep runs at the typical corner only"

[[spec]]
name = "vcm_edp_0p5"
figure = "vcm.edp_vcm0p5_fj_ps"
stretch = true
unit = "fJ ps"
corners = ["tt"]
reason = "the sweep runs at the typical corner only"

[[spec]]
name = "vcm_edp_0p6"
figure = "vcm.edp_vcm0p6_fj_ps"
stretch = true
unit = "fJ ps"
corners = ["tt"]
reason = "the sweep runs at the typical corner only"

[[spec]]
name = "vcm_edp_0p7"
figure = "vcm.edp_vcm0p7_fj_ps"
stretch = true
unit = "fJ ps"
corners = ["tt"]
reason = "the sweep runs at the typical corner only"

[[spec]]
name = "vcm_edp_0p8"
figure = "vcm.edp_vcm0p8_fj_ps"
stretch = true
unit = "fJ ps"
corners = ["tt"]
reason = "the sweep runs at the typical corner only"

[[spec]]
name = "vcm_edp_0p9"
figure = "vcm.edp_vcm0p9_fj_ps"
stretch = true
unit = "fJ ps"
corners = ["tt"]
reason = "the sweep runs at the typical corner only"

[[spec]]
name = "vcm_edp_1p0"
figure = "vcm.edp_vcm1p0_fj_ps"
stretch = true
unit = "fJ ps"
corners = ["tt"]
reason = "the sweep runs at the typical corner only"


[[spec]]
name = "vcm_wrong_0p4"
figure = "vcm.wrong_vcm0p4"
stretch = true
corners = ["tt"]
reason = "the sweep runs at the typical corner only"

[[spec]]
name = "vcm_wrong_0p5"
figure = "vcm.wrong_vcm0p5"
stretch = true
corners = ["tt"]
reason = "the sweep runs at the typical corner only"

[[spec]]
name = "vcm_wrong_0p6"
figure = "vcm.wrong_vcm0p6"
stretch = true
corners = ["tt"]
reason = "the sweep runs at the typical corner only"

[[spec]]
name = "vcm_wrong_0p7"
figure = "vcm.wrong_vcm0p7"
stretch = true
corners = ["tt"]
reason = "the sweep runs at the typical corner only"

[[spec]]
name = "vcm_wrong_0p8"
figure = "vcm.wrong_vcm0p8"
stretch = true
corners = ["tt"]
reason = "the sweep runs at the typical corner only"

[[spec]]
name = "vcm_wrong_0p9"
figure = "vcm.wrong_vcm0p9"
stretch = true
corners = ["tt"]
reason = "the sweep runs at the typical corner only"

[[spec]]
name = "vcm_wrong_1p0"
figure = "vcm.wrong_vcm1p0"
stretch = true
corners = ["tt"]
reason = "the sweep runs at the typical corner only"

[[spec]]
name = "vcm_judged"
figure = "vcm.judged"
stretch = true
corners = ["tt"]
reason = "the sweep runs at the typical corner only"
[[spec]]
name = "feedthrough"
figure = "feedthrough.feedthrough_mv"
stretch = true
unit = "mV"
