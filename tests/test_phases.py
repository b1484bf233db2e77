import math
from pathlib import Path

import pytest

from phalatch import benches
from phalatch.characterise import phases, waveforms
from phalatch.characterise.waveforms import WaveformError

VDD = 1.2
RISE = 1.01e-9          # CLK's middle, on a 20 ps edge from 1 ns
SLOPE = 2e9             # V/s fall of the A nodes' common mode
TAU = 40e-12
START = 6.3e-5          # A minus A' at CLK's middle
INVERTER = 30e-12
STEP = 0.1e-12


def clock(time):
    if time < 1e-9:
        return 0.0
    if time < 1.02e-9:
        return VDD * (time - 1e-9) / 20e-12
    if time < 4.99e-9:
        return VDD
    if time < 5.01e-9:
        return VDD * (5.01e-9 - time) / 20e-12
    return 0.0


def opened(time):
    return START * math.exp((time - RISE) / TAU) if time > RISE else START


def common(time, slope=SLOPE):
    return VDD - slope * (time - RISE) if time > RISE else VDD


def node_half(slope=SLOPE):
    """Where the falling A node, common - opened / 2, passes VDD/2, by bisection."""
    low, high = RISE, RISE + 1e-9
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if common(middle, slope) - opened(middle) / 2 > VDD / 2 else (low, middle)
    return low


def opened_half():
    return RISE + TAU * math.log(VDD / 2 / START)


def write(path, polarity=1, swap_nodes=False, loser_rises=False, columns=phases.COLUMNS, slope=SLOPE, shift=0.0):
    """A decision with A minus A' growing as exp(t / TAU) from CLK's middle and the common mode falling linearly
    until a node reaches a rail, and the output crossing VDD/2 INVERTER after A minus A' does."""
    crossing = opened_half() + INVERTER
    rows = []
    for index in range(55000):
        time = index * STEP
        clamp = lambda volts: min(max(volts, 0.0), VDD)
        falling = clamp(common(time, slope) - (opened(time) - shift) / 2)
        standing = clamp(common(time, slope) + (opened(time) - shift) / 2)
        output = clamp(VDD / 2 + VDD * (time - crossing) / 20e-12)
        loser = 0.7 if loser_rises and time > 2e-9 else 0.0
        a_p, a_n = (falling, standing) if polarity > 0 else (standing, falling)
        if swap_nodes:
            a_p, a_n = a_n, a_p
        outp, outn = (output, loser) if polarity > 0 else (loser, output)
        values = {"v(clk)": clock(time), "v(vdd)": VDD, "difference": polarity * 1e-3, "v(outp)": outp,
                  "v(outn)": outn, "a_p": a_p, "a_n": a_n}
        rows.append("  ".join(f"{value:.12e}" for value in [time, *(values[name] for name in columns)]))
    Path(path).write_text("\n".join([" ".join(["time", *columns]), *rows]) + "\n")
    return Path(path)


def figures(path, threshold_v=0.35):
    return phases.phases(waveforms.read(path, phases.COLUMNS), threshold_v)


@pytest.fixture(scope="module")
def plus(tmp_path_factory):
    return write(tmp_path_factory.mktemp("phases") / "phases_plus.txt")


# Against a hand calculation on an exponential of known tau
def test_phases_of_an_exponential(plus):
    found = figures(plus)

    # the common mode falls 0.35 V at 2 V/ns, so the amplification takes 175 ps
    assert found.amplification_ps == pytest.approx(175.0, abs=0.05)
    gain = START * math.exp(175e-12 / TAU) / 1e-3
    assert found.gain == pytest.approx(gain, rel=1e-3)
    assert found.gain == pytest.approx(5.0, rel=0.01)
    assert found.tau_ps == pytest.approx(40.0, rel=1e-3)
    assert found.midpoint == pytest.approx(0.5, abs=1e-3)

    # 40 ps ln(1.2 V / (2 x 5.0 mV)) and the inverter's 30 ps rebuild the delay of an exact exponential
    regeneration = 40.0 * math.log(VDD / (2 * gain * 1e-3))
    assert found.regeneration_ps == pytest.approx(regeneration, abs=0.1)
    assert found.inverter_ps == pytest.approx(30.0, abs=0.05)
    assert found.half_ps == pytest.approx(175.0 + regeneration, abs=0.1)
    assert found.delay_ps == pytest.approx(175.0 + regeneration + 30.0, abs=0.1)
    assert found.rebuilt_ps == pytest.approx(found.delay_ps, abs=0.2)

    # the falling node passes VDD/2 before A minus A' does, as the common mode has fallen
    assert found.node_ps == pytest.approx((node_half() - RISE) * 1e12, abs=0.05)
    assert found.node_ps < found.half_ps - 50
    # the lowest common mode comes as the falling node reaches 0 V, where common = opened / 2
    clamped = [(max(common(time) - opened(time) / 2, 0) + min(common(time) + opened(time) / 2, VDD)) / 2
               for time in (RISE + index * 0.01e-12 for index in range(40000))]
    assert found.floor_v == pytest.approx(min(clamped), abs=1e-4)
    assert 0.3 < found.floor_v < 0.5


def test_negative_input_reads_the_other_node(tmp_path, plus):
    minus = figures(write(tmp_path / "phases_minus.txt", polarity=-1))
    found = figures(plus)
    assert minus.input_v == pytest.approx(-1e-3)
    for name in ("amplification_ps", "gain", "tau_ps", "inverter_ps", "delay_ps"):
        assert getattr(minus, name) == pytest.approx(getattr(found, name), rel=1e-6)


@pytest.mark.parametrize("threshold_v, amplification_ps", [(0.2, 100.0), (0.5, 250.0)])
def test_amplification_follows_the_threshold(plus, threshold_v, amplification_ps):
    assert figures(plus, threshold_v).amplification_ps == pytest.approx(amplification_ps, abs=0.05)


@pytest.mark.parametrize("threshold_v", [0.0, -0.3, 1.0])
def test_threshold_that_is_no_threshold_fails(plus, threshold_v):
    with pytest.raises(WaveformError, match="is no threshold"):
        figures(plus, threshold_v)


@pytest.mark.parametrize("threshold_v, reached", [(0.59, True), (0.61, False)])
def test_common_mode_that_never_falls_far_enough_fails(tmp_path, threshold_v, reached):
    # at 0.1 V/ns the standing node reaches VDD first, after which the common mode falls no lower than VDD/2
    path = write(tmp_path / "slow.txt", slope=1e8)
    if reached:
        assert figures(path, threshold_v).amplification_ps > 300
    else:
        with pytest.raises(WaveformError, match="the common mode of A and A' falling by the threshold never happens"):
            figures(path, threshold_v)


@pytest.mark.parametrize("shift, gain", [(4.99e-3, True), (5.01e-3, False)])
def test_difference_against_the_decision_as_amplification_ends_gives_no_gain(tmp_path, shift, gain):
    # A minus A' is 5.0 mV at the end of the amplification less the shift, and grows to its decision later
    path = write(tmp_path / "shifted.txt", shift=shift)
    if gain:
        assert figures(path).gain == pytest.approx(START * math.exp(175e-12 / TAU) / 1e-3 - shift / 1e-3, abs=1e-3)
    else:
        with pytest.raises(WaveformError, match="so the latch has no gain toward its decision"):
            figures(path)
    assert phases.growth(waveforms.read(path, phases.COLUMNS)).tau_ps > 0


def test_nodes_the_wrong_way_round_fail(tmp_path):
    with pytest.raises(WaveformError, match="A minus A' reaching 100 mV never happens"):
        figures(write(tmp_path / "swapped.txt", swap_nodes=True))


def test_wrong_decision_is_not_explained(tmp_path):
    with pytest.raises(WaveformError, match="OUTN rose to VDD/2 or above, so there is no delay to explain"):
        figures(write(tmp_path / "wrong.txt", loser_rises=True))


def test_file_without_the_a_nodes_fails(tmp_path):
    path = write(tmp_path / "phases_plus.txt", columns=phases.COLUMNS[:-1])
    with pytest.raises(WaveformError, match="has the columns"):
        figures(path)


def test_truncated_file_fails(tmp_path, plus):
    text = plus.read_text()
    (tmp_path / "cut.txt").write_text(text[: len(text) // 2])
    with pytest.raises(WaveformError, match="truncated"):
        figures(tmp_path / "cut.txt")


def test_post_prints_both_polarities(tmp_path, capsys):
    write(tmp_path / "phases_plus.txt")
    write(tmp_path / "phases_minus.txt", polarity=-1)
    assert phases.main(["post", "--folder", str(tmp_path), "--threshold", "0.35"]) == 0
    values = benches.every_value(capsys.readouterr().out)
    assert values["tau_ps"] == [pytest.approx(40.0, rel=1e-3)] * 2
    assert values["threshold_v"] == [0.35]


def test_post_with_a_missing_file_fails(tmp_path, capsys):
    write(tmp_path / "phases_plus.txt")
    assert phases.main(["post", "--folder", str(tmp_path), "--threshold", "0.35"]) == 2
    assert "phases_minus.txt does not exist" in capsys.readouterr().err


# The PMOS pair's length from the netlist
PAIR = [
    "X0 a_p__a1 a_n VDD__l2 VDD__l0 sg13_lv_pmos w=4u l=0.13u pre_layout=0",
    "X1 VDD__l1 a_p__a2 a_n__b3 VDD__l0 sg13_lv_pmos w=4u l=0.13u pre_layout=0",
    "X2 a_p__a1 CLK__c VDD VDD__l0 sg13_lv_pmos w=2.5u l=0.2u pre_layout=0",
    "X3 OUTP a_p__a3 VDD VDD__l0 sg13_lv_pmos w=3u l=0.5u pre_layout=0",
]


def test_pair_length_is_read_from_the_cross_coupled_devices(tmp_path):
    path = tmp_path / "latch.spice"
    path.write_text("\n".join(PAIR) + "\n")
    assert phases.pair_length(path) == 0.13


@pytest.mark.parametrize("lines, message", [
    (PAIR[2:], "no PMOS cross-coupled devices"),
    ([PAIR[0], PAIR[1].replace("l=0.13u", "l=0.15u"), *PAIR[2:]], "unequal PMOS cross-coupled devices"),
])
def test_pair_length_that_cannot_be_read_fails(tmp_path, lines, message):
    path = tmp_path / "latch.spice"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match=message):
        phases.pair_length(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(WaveformError, match="does not exist"):
        phases.pair_length(tmp_path / "none.spice")


# Tables of both latches
def result(delay_ps, amplification_ps=100.0, regeneration_ps=200.0, inverter_ps=30.0):
    found = phases.Growth(1e-3, VDD, 150.0, 40.0, 0.5, 0.0, 0.0, inverter_ps, delay_ps, 0.6)
    return phases.Phases(found, amplification_ps, VDD / 2e-3 * math.exp(-regeneration_ps / 40.0))


def row(variant, corner, *results, problems=()):
    return phases.Row(variant, corner, 0.35, results, problems, tuple(found.growth for found in results))


@pytest.mark.parametrize("delay_ps, outside", [(330 / 1.099, False), (330 / 1.101, True),
                                               (330 / 0.901, False), (330 / 0.899, True)])
def test_rebuilt_delay_at_the_edge_of_agreement(delay_ps, outside):
    assert result(330.0).regeneration_ps == pytest.approx(200.0)
    assert result(330.0).rebuilt_ps == pytest.approx(330.0)
    rows = [row("9t", "tt", result(delay_ps), result(330.0))]
    assert bool(phases.outside(rows)) == outside


@pytest.mark.parametrize("order", [1, -1])
def test_table_takes_the_slower_polarity(order):
    pair = (result(400.0, amplification_ps=111.0), result(420.0, amplification_ps=122.0))[::order]
    line = phases.table([row("11t", "ss_cold", *pair)])[1]
    assert line.split()[3] == "122.0" and line.split()[10] == "420.0"


@pytest.mark.parametrize("nine, eleven, largest", [
    (dict(amplification_ps=150.0), dict(amplification_ps=100.0, regeneration_ps=180.0), "t_amp"),
    (dict(amplification_ps=100.0, regeneration_ps=180.0), dict(amplification_ps=150.0), "t_amp"),
    (dict(regeneration_ps=260.0), dict(amplification_ps=140.0), "regeneration"),
    (dict(inverter_ps=90.0), dict(regeneration_ps=230.0), "t_inv"),
])
def test_differences_name_the_largest_term(nine, eleven, largest):
    rows = [row("9t", "tt", result(330.0, **nine)), row("11t", "tt", result(330.0, **eleven))]
    assert phases.differences(rows)[0].endswith(f"; largest {largest}")


def test_row_that_could_not_be_read_is_flagged_and_left_out():
    rows = [phases.Row("9t", "ff_hot", 0.17, (result(330.0),), ("no gain",), (result(329.0).growth,
                                                                            result(330.0).growth)),
            row("11t", "ff_hot", result(330.0), result(331.0))]
    assert phases.outside(rows) == rows[:1]
    assert phases.table(rows)[1].split()[3:8] == ["-"] * 5
    found = phases.differences(rows)
    assert found[0] == "ff_hot: no formula, since a decision's phases could not be read"
    assert found[1].startswith("ff_hot: 9T less 11T delay -1.0 ps, to 10 mV +0.0 ps")
    assert phases.table(rows)[1].split()[8:11] == ["40.0", "30.0", "330.0"]


def growth_row(variant, start_ps, half_ps, inverter_ps):
    found = phases.Growth(1e-3, VDD, start_ps, 40.0, 0.5, half_ps, 0.0, inverter_ps, half_ps + inverter_ps, 0.6)
    return phases.Row(variant, "ff_hot", 0.17, (), ("no gain",), (found, found))


@pytest.mark.parametrize("nine, eleven, largest", [
    ((190.0, 450.0, 0.0), (190.0, 370.0, 80.0), "10 mV to VDD/2"),
    ((190.0, 370.0, 80.0), (190.0, 450.0, 0.0), "10 mV to VDD/2"),
    ((250.0, 450.0, 0.0), (190.0, 370.0, 80.0), "t_inv"),
    ((280.0, 450.0, 30.0), (190.0, 400.0, 80.0), "to 10 mV"),
])
def test_split_at_10_mv_names_the_largest_term(nine, eleven, largest):
    found = phases.differences([growth_row("9t", *nine), growth_row("11t", *eleven)])
    assert found[1].endswith(f"; largest {largest}")


# The deck on a latch
SCHEMATIC = Path(__file__).parent / "cases" / "trip" / "strongarm_schematic.spice"


def test_deck_gives_the_delay_bench_delay(tmp_path):
    assert phases.pair_length(SCHEMATIC) == 0.2
    # at tt the losing output of this early sizing rises past VDD/2, so the deck is run at ss_cold
    corner = benches.Corner("ss", 1.08, -40)
    values = benches.simulate(phases.DECK, SCHEMATIC, tmp_path / "phases", corner,
                              post="python3 -m phalatch.characterise.phases post --threshold 0.49")
    delays = benches.simulate(benches.DELAY, SCHEMATIC, tmp_path / "delay", corner,
                              post=benches.POSTS[benches.DELAY])
    assert values["delay_ps"] == [pytest.approx(delay, abs=0.01) for delay in delays["delay_ps"]]
    assert len(values["tau_ps"]) == 2 and all(0 < tau < 200 for tau in values["tau_ps"])
