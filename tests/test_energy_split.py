from pathlib import Path

import pytest

from phalatch import benches
from phalatch.characterise import energy_split, waveforms
from phalatch.characterise.energy_split import SplitError
from phalatch.characterise.waveforms import WaveformError
from phalatch.spice import SpiceError

CASES = Path(__file__).parent / "cases" / "energy_split"
ROLES = CASES / "roles.spice"
KNOWN = CASES / "known.spice"
KNOWN_WAVES = CASES / "known_branches.txt"
TINY = CASES / "tiny_latch.spice"

# The cards of roles.spice that meet VDD, each with the terminals that do
ON_VDD = {
    "X1": ("s", "b"), "X2": ("d", "b"), "X3": ("s", "b"), "X4": ("d", "b"), "X5": ("s", "b"),
    "X6": ("d", "b"), "X8": ("s", "b"), "M9": ("d", "b"), "X10": ("d", "g", "s", "b"),
    "Cw0": ("1",), "Cw1": ("2",),
}


def first_field(line):
    fields = line.split()
    return fields[0] if fields else ""


def edited(text, old, new):
    assert text.count(old) == 1
    return text.replace(old, new)


# Netlist rewrite
def test_one_source_on_each_vdd_terminal():
    rewrite = energy_split.split_netlist(ROLES.read_text())
    assert sorted((branch.element, branch.pin) for branch in rewrite.branches) == \
        sorted((name, pin) for name, pins in ON_VDD.items() for pin in pins)

    lines = rewrite.text.splitlines()
    assert len([line for line in lines if line.startswith("V")]) == 22
    for branch in rewrite.branches:
        assert lines.count(f"{branch.source} {branch.node} {branch.inner} 0") == 1
        assert sum(branch.inner in line.split() for line in lines) == 2
    assert "X1 a_p__n1 CLK__t0 split_X1_s split_X1_b sg13_lv_pmos w=2u l=0.13u pre_layout=0" in lines
    assert "X6 split_X6_d a_n OUTN split_X6_b sg13_lv_pmos w=0.5u l=0.13u pre_layout=0" in lines
    assert "Cw1 OUTN split_Cw1_2 5e-16" in lines


def test_every_other_line_is_left_alone():
    original = ROLES.read_text().splitlines()
    rewritten = energy_split.split_netlist(ROLES.read_text()).text.splitlines()
    kept = [line for line in original if first_field(line) not in ON_VDD and not line.startswith("+")]
    left = [line for line in rewritten if first_field(line) not in ON_VDD and not line.startswith("V")]
    assert left == kept
    # The VDD net's own resistors and capacitor stay on it
    assert "Cw3 VDD__t2 VDD__well 1e-16" in left and "Rw1 VDD__t1 VDD__well 20" in left


def test_roles_from_connectivity():
    rewrite = energy_split.split_netlist(ROLES.read_text())
    assert rewrite.roles == {
        "X1": "chargers", "X2": "chargers", "X3": "pmos_pair", "X4": "pmos_pair",
        "X5": "inverters", "X6": "inverters", "X8": "b_chargers", "M9": "b_chargers",
        "X10": "dummies", "Cw0": "wiring", "Cw1": "wiring",
    }


@pytest.mark.parametrize("old, new, name", [
    ("X13 tail CLK__t0 VSS", "X13 tail VDD__t1 VSS", "X13"),                     # NMOS tied high
    ("X5 OUTP__t0 a_p__n2 VDD__t5", "X5 OUTP__t0 CLK__t0 VDD__t5", "X5"),        # clocked pull-up on OUTP
    ("X3 a_p__n1 a_n VDD__t3", "X3 a_p__n1 a_p__n2 VDD__t3", "X3"),              # diode on A
    ("X3 a_p__n1 a_n VDD__t3", "X3 VDD__t3 a_n VDD__t4", "X3"),                  # both diffusions on VDD
    ("X1 a_p__n1 CLK__t0 VDD__t1 VDD__well", "X1 a_p__n1 CLK__t0 VDD__t1 a_n", "X1"),  # body off VDD
    ("Rw2 a_p__n1 a_p__n2 5", "Rw2 a_p__n1 VDD__t1 5", "Rw2"),                    # resistor off VDD
    ("Rw4 OUTP OUTP__t0 4", "Rw4 OUTP OUTP__t0 4\nX14 a_n VDD__t1 buffer", "X14"),  # another cell
])
def test_unknown_role_fails(old, new, name):
    with pytest.raises(SplitError, match=rf"^{name} "):
        energy_split.split_netlist(edited(ROLES.read_text(), old, new))


def test_name_taken_fails():
    text = edited(ROLES.read_text(), "Rw4 OUTP OUTP__t0 4", "Rw4 OUTP OUTP__t0 4\nCw9 split_X1_s VSS 1f")
    with pytest.raises(SplitError, match="already has split_X1_s"):
        energy_split.split_netlist(text)


@pytest.mark.parametrize("text, message", [
    (".subckt strongarm CLK VDD VSS\nX1 a CLK VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n", "no element"),
    (".subckt other CLK VDD VSS\nX1 a CLK VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ends\n", "no subcircuit strongarm"),
    (".subckt strongarm CLK SUPPLY VSS\nX1 a CLK SUPPLY SUPPLY sg13_lv_pmos\n.ends\n", "no VDD port"),
    ("+ w=1u\n.subckt strongarm CLK VDD VSS\n.ends\n", "continuation with no card"),
    ("", "no subcircuit strongarm"),
])
def test_netlist_without_a_split_fails(text, message):
    with pytest.raises(SplitError, match=message):
        energy_split.split_netlist(text)


@pytest.mark.parametrize("old, new, node", [
    (None, None, "a_p__n1"),                                          # the first node seen
    ("Rw2 a_p__n1 a_p__n2 5", "Rw2 a_p__n1 a_p 5", "a_p"),            # a node named as its net, seen later
])
def test_exposed_node_of_each_net(old, new, node):
    text = ROLES.read_text() if old is None else edited(ROLES.read_text(), old, new)
    copy, exposed = energy_split.exposed_copy(text, energy_split.read_cell(text.splitlines()))
    assert exposed == {"a_p": node, "a_n": "a_n", "b_p": "b_p", "b_n": "b_n", "tail": "tail"}
    lines = copy.splitlines()
    start = lines.index(".subckt strongarm CLK INP INN OUTP OUTN VDD VSS")
    assert lines[start + 1] == f"+ {node} a_n b_p b_n tail"


def test_count_needs_a_and_outputs():
    text = ".subckt strongarm CLK OUTP VDD VSS\nX1 a_p CLK VDD VDD sg13_lv_pmos\n.ends\n"
    with pytest.raises(SplitError, match="no net a_n, OUTN"):
        energy_split.counted_nets(energy_split.read_cell(text.splitlines()))


# Deck
def test_deck_gets_every_branch_current():
    rewrite = energy_split.split_netlist(KNOWN.read_text())
    vectors = energy_split.added_vectors(rewrite)
    assert vectors == ["i(v.xdut.vx1_s)", "i(v.xdut.vx1_b)", "i(v.xdut.vx2_d)", "i(v.xdut.vx2_b)",
                       "i(v.xdut.vcw1_1)", "v(xdut.a_p)", "v(xdut.a_n)"]
    original = energy_split.DECK.read_text().splitlines()
    filled = energy_split.fill_deck(energy_split.DECK.read_text(), vectors).splitlines()
    changed = [(old, new) for old, new in zip(original, filled) if old != new]
    assert len(filled) == len(original)
    assert changed == [(changed[0][0], f"{changed[0][0]} {' '.join(vectors)}")]
    assert changed[0][0].startswith("wrdata branches.txt ")


@pytest.mark.parametrize("lines", [0, 2])
def test_deck_without_one_branch_line_fails(lines):
    text = (CASES / "no_branches.sp").read_text()
    text += "wrdata branches.txt v(clk)\n" * lines
    with pytest.raises(SplitError, match=f"has {lines} wrdata lines for branches.txt"):
        energy_split.fill_deck(text, ["i(v.xdut.vx1_s)"])


def test_deck_matches_the_energy_bench():
    def cards(path):
        return [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]

    energy, split = cards(benches.ENERGY), cards(energy_split.DECK)
    moved = ["CP OUTP 0 10f", "CN OUTN 0 10f"]
    added = ["CP OUTP LOADP 10f", "CN OUTN LOADN 10f", "VLOADP LOADP 0 0", "VLOADN LOADN 0 0",
             "wrdata branches.txt v(clk) v(vdd) difference v(outp) v(outn) i(vloadp) i(vloadn)"]
    assert [line for line in energy if line not in moved] == [line for line in split if line not in added]
    assert energy_split.POST == benches.POSTS[benches.ENERGY]


def test_deck_loads_and_common_mode():
    text = energy_split.DECK.read_text()
    assert energy_split.deck_vcm(text) == pytest.approx(0.6)
    assert energy_split.deck_loads(text) == {"OUTP": pytest.approx(10e-15), "OUTN": pytest.approx(10e-15)}
    with pytest.raises(SplitError, match="no load on OUTN"):
        energy_split.deck_loads(edited(text, "CN OUTN LOADN 10f", "CN OUTX LOADN 10f"))
    with pytest.raises(SplitError, match="not a capacitance"):
        energy_split.deck_loads(edited(text, "CN OUTN LOADN 10f", "CN OUTN LOADN 10q"))
    with pytest.raises(SplitError, match="no common mode"):
        energy_split.deck_vcm(edited(text, ".param vcm=0.6", ""))


# Split of known waveforms: in each counted period CT draws 100 fC, the inverter 50 fC of which
# the winner's load keeps 30 fC, and X1's body and the wiring capacitor draw and return 20 and 10 fC
def known(skip=2):
    rewrite = energy_split.split_netlist(KNOWN.read_text())
    waves = waveforms.read(KNOWN_WAVES, energy_split.branch_names(rewrite))
    return rewrite, waves, energy_split.split_energy(waves, rewrite, expected=4, skip=skip)


def test_known_parts():
    _, _, split = known()
    assert list(split.parts) == ["chargers", "inverters", "load", "wiring"]
    assert split.parts["chargers"] == pytest.approx(100 * 1.2, abs=1e-9)
    assert split.parts["inverters"] == pytest.approx((50 - 30) * 1.2, abs=1e-9)
    assert split.parts["load"] == pytest.approx(30 * 1.2, abs=1e-9)
    assert split.parts["wiring"] == pytest.approx(0, abs=1e-9)
    assert split.parts_fj == pytest.approx(150 * 1.2, abs=1e-9)


def test_known_parts_follow_the_window():
    # With one decision skipped, the fourfold currents of the second period join the count
    _, _, split = known(skip=1)
    assert split.parts["chargers"] == pytest.approx((400 + 100 + 100) / 3 * 1.2, abs=1e-9)
    assert split.parts["load"] == pytest.approx((120 + 30 + 30) / 3 * 1.2, abs=1e-9)


def test_known_swings():
    rewrite, waves, split = known()
    # A falls fully on the winning side and dips to 0.6 V on the other, and one output rises
    assert energy_split.swings(waves, split.window, rewrite.cell) == {
        "a_p": pytest.approx(0.9), "a_n": pytest.approx(0.9), "OUTP": pytest.approx(0.6), "OUTN": pytest.approx(0.6)}


def test_branch_file_without_branch_currents_fails():
    rewrite = energy_split.split_netlist(KNOWN.read_text())
    with pytest.raises(WaveformError, match="has the columns"):
        waveforms.read(CASES / "no_branch_currents.txt", energy_split.branch_names(rewrite))


def test_no_inverter_for_the_load_fails():
    rewrite, waves, _ = known()
    text = edited(KNOWN.read_text(), "X2 VDD a_p OUTP VDD sg13_lv_pmos w=1u l=0.13u\n", "")
    with pytest.raises(SplitError, match="no output inverter"):
        energy_split.split_energy(waves, energy_split.split_netlist(text), expected=4, skip=2)


# Sum against the bench
@pytest.mark.parametrize("share", [1.019, 0.981])
def test_parts_within_two_percent_pass(share):
    energy_split.check_total(200 * share, 200)


@pytest.mark.parametrize("share", [1.021, 0.979])
def test_parts_past_two_percent_fail(share):
    with pytest.raises(SplitError, match="more than 2 % apart"):
        energy_split.check_total(200 * share, 200)


@pytest.mark.parametrize("total", [0.0, -5.0, float("nan")])
def test_no_total_fails(total):
    with pytest.raises(SplitError, match="nothing to split"):
        energy_split.check_total(100, total)


# The tiny latch at tt: one 400 fF A node charged from VDD through CT1 or CT2 in every reset
@pytest.fixture(scope="module")
def tiny(tmp_path_factory):
    return energy_split.measure(TINY, "tt", tmp_path_factory.mktemp("tiny"))


def test_tiny_parts_add_up(tiny):
    assert tiny.total_fj > 0
    energy_split.check_total(tiny.split.parts_fj, tiny.total_fj)
    assert tiny.split.parts_fj == pytest.approx(tiny.total_fj, rel=1e-3)
    assert set(tiny.split.parts) == {"chargers", "pmos_pair", "inverters", "load", "wiring", "dummies"}


def test_tiny_chargers_against_c_v_squared(tiny):
    # The devices on A add about 7 fF to the 400 fF, and CT's channel charge a little more
    hand_fj = 400e-15 * 1.2 ** 2 * 1e15
    assert 1.0 < tiny.split.parts["chargers"] / hand_fj < 1.04
    counted = {count.net: count for count in tiny.counts}
    assert counted["a_p"].wiring_f == pytest.approx(400e-15)
    assert 400e-15 < counted["a_p"].total_f < 420e-15
    assert tiny.split.parts["chargers"] == pytest.approx(counted["a_p"].total_f * 1.2 ** 2 * 1e15, rel=0.02)


def test_tiny_load_against_c_v_squared(tiny):
    # One 10 fF load charged to VDD in each decision
    assert tiny.split.parts["load"] == pytest.approx(10e-15 * 1.2 ** 2 * 1e15, rel=0.01)
    assert abs(tiny.split.parts["wiring"]) < 0.01 and abs(tiny.split.parts["dummies"]) < 0.01


def test_tiny_count(tiny):
    counted = {count.net: count for count in tiny.counts}
    assert list(counted) == ["a_p", "a_n", "OUTP", "OUTN"]
    assert counted["OUTP"].load_f == pytest.approx(10e-15) and counted["OUTP"].wiring_f == pytest.approx(1e-15)
    assert counted["a_p"].recharged == 1.0 and counted["OUTP"].recharged == 0.5
    assert counted["a_p"].swing_v == pytest.approx(0.6, abs=0.02)
    assert tiny.swing_fj == pytest.approx(tiny.total_fj, rel=0.02)


def test_command_line(tmp_path, capsys):
    assert energy_split.main([str(TINY), "--corner", "tt", "--folder", str(tmp_path)]) == 0
    values = benches.every_value(capsys.readouterr().out)
    names = ["energy_chargers_fj", "energy_pmos_pair_fj", "energy_inverters_fj", "energy_load_fj",
             "energy_wiring_fj", "energy_dummies_fj", "energy_parts_fj", "energy_fj", "energy_capacitive_fj",
             "energy_rest_fj", "energy_swing_fj", "energy_swing_rest_fj"]
    assert all(len(values[name]) == 1 for name in names)
    assert (tmp_path / "tiny_latch_split.spice").is_file() and (tmp_path / "bench" / "branches.txt").is_file()


def test_command_line_fails_when_the_parts_miss_the_total(monkeypatch, capsys):
    _, _, split = known()
    result = energy_split.Result(KNOWN, "tt", benches.TYPICAL, split, 190.0, [])
    monkeypatch.setattr(energy_split, "measure", lambda *arguments: result)
    assert energy_split.main([str(KNOWN), "--corner", "tt"]) == 1
    output = capsys.readouterr()
    assert "energy_parts_fj = 180.0000" in output.out
    assert "180.000 fJ against the bench's 190.000 fJ, -5.26 %" in output.err


# Decks and inputs that give no split
def test_deck_without_branch_line_fails(tmp_path, capsys):
    status = energy_split.main([str(TINY), "--corner", "tt", "--folder", str(tmp_path),
                                "--deck", str(CASES / "no_branches.sp")])
    output = capsys.readouterr()
    assert status == 2 and "energy_fj" not in output.out
    assert "0 wrdata lines for branches.txt" in output.err
    assert not (tmp_path / "bench").exists()


def test_deck_whose_branch_currents_are_missing_fails(tmp_path):
    # The latch under another instance name, so that no branch current the split asks for exists
    deck = tmp_path / "renamed.sp"
    deck.write_text(edited(energy_split.DECK.read_text(), "XDUT CLK", "XLATCH CLK"))
    with pytest.raises(SpiceError, match=r"no such vector i\(v\.xdut\.vxct1_s\)"):
        energy_split.measure(TINY, "tt", tmp_path / "run", deck)


def test_wrong_decisions_give_no_split(tmp_path):
    # Each A node emptied on the side of the lower input, so every output that rises is the wrong one
    text = edited(TINY.read_text(), "SEP a_p VSS EMPTYP", "SEP a_p VSS EMPTYN")
    netlist = tmp_path / "crossed.spice"
    netlist.write_text(edited(text, "SEN a_n VSS EMPTYN", "SEN a_n VSS EMPTYP"))
    with pytest.raises(SplitError, match="printed 0 values of energy_fj"):
        energy_split.measure(netlist, "tt", tmp_path / "run")
    assert "no energy_fj, since 16 of 16 decisions are wrong" in (tmp_path / "run" / "bench" / "post.log").read_text()


@pytest.mark.parametrize("netlist, corner, message", [
    (CASES / "absent.spice", "tt", "cannot read"),
    (TINY, "hot", "unknown corner"),
])
def test_bad_input_fails(tmp_path, netlist, corner, message):
    with pytest.raises(SplitError, match=message):
        energy_split.measure(netlist, corner, tmp_path)
