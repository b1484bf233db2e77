import subprocess
import sys
from pathlib import Path

import pytest

from phalatch import spice
from phalatch.checks import capacitance
from phalatch.checks.capacitance import CapacitanceError

CASES = Path(__file__).parent / "cases" / "capacitance"
ROOT = Path(__file__).parent.parent


def by_name(comparison):
    return {pair.p_name: pair for pair in comparison.pairs}


def reversed_cards(path, folder):
    """Copy a case with its capacitor cards in the opposite order."""
    lines = path.read_text().splitlines()
    capacitors = [index for index, line in enumerate(lines) if line.startswith("Cw")]
    start, stop = capacitors[0], capacitors[-1] + 1
    copy = Path(folder) / f"reversed_{path.name}"
    copy.write_text("\n".join(lines[:start] + lines[start:stop][::-1] + lines[stop:]) + "\n")
    return copy


# Values
@pytest.mark.parametrize("text, farads", [
    ("5.5e-18", 5.5e-18), ("5.5f", 5.5e-15), ("5.5fF", 5.5e-15), ("550a", 5.5e-16),
    ("0.0055P", 5.5e-15), ("2meg", 2e6), (".5f", 5e-16), ("0", 0.0),
])
def test_values_with_suffixes(text, farads):
    assert capacitance.parse_value(text) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["1.2.3f", "abc", "1x", "{cw}", ""])
def test_garbled_values_are_refused(text):
    with pytest.raises(ValueError):
        capacitance.parse_value(text)


def test_pieces_belong_to_their_net():
    assert capacitance.net_of("a_p__a_n609_4143t2") == "a_p"
    assert capacitance.net_of("VDD__label5xt2") == "VDD"
    assert capacitance.net_of("a_200_310#") == "a_200_310#"
    assert capacitance.net_of("outp") == "OUTP"


# Bound
def test_difference_just_inside_the_bound():
    comparison = capacitance.compare(CASES / "bound_inside.spice", bound_ff=0.01)
    assert comparison.max_diff_ff == pytest.approx(0.009)
    assert comparison.largest.n_name in ("a_n-CLK", "a_n total")
    assert comparison.over_bound == []


def test_difference_just_past_the_bound():
    comparison = capacitance.compare(CASES / "bound_past.spice", bound_ff=0.01)
    assert comparison.max_diff_ff == pytest.approx(0.011)
    assert {pair.p_name for pair in comparison.over_bound} == {"a_p total", "a_p-CLK"}


def test_pieces_and_internal_capacitors():
    pairs = by_name(capacitance.compare(CASES / "bound_past.spice"))
    assert pairs["a_p total"].p_ff == pytest.approx(1.011)
    assert pairs["b_p-VSS"].p_ff == pytest.approx(pairs["b_p-VSS"].n_ff)
    assert pairs["OUTP-VDD"].diff_ff == pytest.approx(0)


# Largest and its side
@pytest.mark.parametrize("case, p_ff, n_ff, larger", [
    ("larger_p.spice", 2.0, 0.5, "a_p-CLK larger by 1.500 fF"),
    ("larger_n.spice", 0.5, 2.0, "a_n-CLK larger by 1.500 fF"),
])
def test_largest_and_its_side(case, p_ff, n_ff, larger):
    comparison = capacitance.compare(CASES / case)
    largest = comparison.largest
    assert (largest.p_name, largest.n_name) == ("a_p-CLK", "a_n-CLK")
    assert (largest.p_ff, largest.n_ff) == (pytest.approx(p_ff), pytest.approx(n_ff))
    assert largest.diff_ff == pytest.approx(p_ff - n_ff)
    assert comparison.max_diff_ff == pytest.approx(1.5)
    assert largest.describe().endswith(larger)
    assert f"largest: a_p-CLK {p_ff:.3f} fF against a_n-CLK {n_ff:.3f} fF" in capacitance.report(comparison)


@pytest.mark.parametrize("case, name, diff_ff, a_max_ff", [
    ("two_pairs_b_larger.spice", "b_p-tail", -0.8, 0.3),
    ("two_pairs_a_larger.spice", "a_p-VSS", 0.8, 0.8),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_larger_of_two_pairs(case, name, diff_ff, a_max_ff, reverse, tmp_path):
    path = reversed_cards(CASES / case, tmp_path) if reverse else CASES / case
    comparison = capacitance.compare(path)
    assert comparison.largest.p_name == name
    assert comparison.largest.diff_ff == pytest.approx(diff_ff)
    assert comparison.a_max_diff_ff == pytest.approx(a_max_ff)
    assert len(comparison.over_bound) == 6


# Mirror map
def test_mirror_map():
    pairs = by_name(capacitance.compare(CASES / "mirror_map.spice"))
    assert pairs["a_p-b_n"].n_name == "a_n-b_p"
    assert (pairs["a_p-b_n"].p_ff, pairs["a_p-b_n"].n_ff) == (pytest.approx(0.7), pytest.approx(0.2))
    assert pairs["a_p-a_200_310#"].n_name == "a_n-a_200_310#"
    assert pairs["a_p-a_200_310#"].diff_ff == pytest.approx(0.3)
    assert (pairs["INP-OUTN"].p_ff, pairs["INP-OUTN"].n_ff) == (pytest.approx(0.05), 0.0)
    assert not {"a_p-a_n", "a_n-a_p", "tail-CLK", "CLK-tail", "VDD-VSS"} & set(pairs)
    assert not [name for name in pairs if "a_90_40#" in name]
    assert pairs["a_p total"].p_ff == pytest.approx(5 + 0.7 + 0.4)
    assert not pairs["INP-OUTN"].involves_a and pairs["a_p-b_n"].involves_a


# Inputs that cannot be compared
@pytest.mark.parametrize("case, message", [
    ("absent.spice", "cannot read netlist"),
    ("empty.spice", "is empty"),
    ("garbled.spice", r"garbled.spice:9: capacitor Cw0 has the value '1.2.3f', not a number"),
    ("no_value.spice", "needs two nodes and a value"),
    ("no_subcircuit.spice", r"no subcircuit \(.subckt\)"),
    ("missing_net.spice", "has no net b_n"),
    ("no_capacitor.spice", "has no capacitor"),
    ("two_cells.spice", "2 subcircuits .*name the cell"),
])
def test_bad_netlist_fails(case, message):
    with pytest.raises(CapacitanceError, match=message):
        capacitance.compare(CASES / case)


def test_binary_file_fails(tmp_path):
    path = tmp_path / "strongarm.spice"
    path.write_bytes(bytes(range(128, 256)))
    with pytest.raises(CapacitanceError, match="is not text"):
        capacitance.compare(path)


def test_cell_is_chosen_by_name():
    assert capacitance.compare(CASES / "two_cells.spice", cell="strongarm").cell == "strongarm"
    with pytest.raises(CapacitanceError, match="no subcircuit latch"):
        capacitance.compare(CASES / "two_cells.spice", cell="latch")


def test_negative_bound_is_refused():
    with pytest.raises(CapacitanceError, match="bound"):
        capacitance.compare(CASES / "bound_past.spice", bound_ff=-0.01)


# Command line
def test_figures_for_signoff(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "larger_n.spice"))
    assert capacitance.main([]) == 0
    output = capsys.readouterr().out
    assert spice.parse_values(output) == {
        "max_diff_ff": pytest.approx(1.5), "a_max_diff_ff": pytest.approx(1.5), "over_bound": 3,
    }
    assert "largest: a_p-CLK 0.500 fF against a_n-CLK 2.000 fF" in output


def test_bound_option(capsys):
    assert capacitance.main([str(CASES / "bound_past.spice"), "--bound-ff", "0.02"]) == 0
    assert spice.parse_values(capsys.readouterr().out)["over_bound"] == 0


@pytest.mark.parametrize("arguments, message", [
    (["absent.spice"], "cannot read netlist"),
    ([], "give a netlist or set SIGNOFF_NETLIST"),
])
def test_command_fails_clearly(arguments, message, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.chdir(CASES)
    assert capacitance.main(arguments) != 0
    captured = capsys.readouterr()
    assert message in captured.err
    assert "max_diff_ff" not in captured.out


def test_module_runs(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "phalatch.checks.capacitance", str(CASES / "garbled.spice")],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert "not a number" in result.stderr


# a mirror of the caller's own, for the primitives' pairs

PAIR_NETLIST = """* a pair, Magic style
.subckt pair DA DB S B
XA DA__1 G S B sg13_lv_nmos w=1u l=0.13u
XB DB__1 G S B sg13_lv_nmos w=1u l=0.13u
Cw0 DA__1 B 1.000f
Cw1 DB B {db_b}f
Cw2 DA S 0.300f
Cw3 DB__2 S 0.300f
.ends
"""


@pytest.mark.parametrize("db_b, over", [("1.009", 0), ("1.011", 2)])
def test_own_mirror_of_a_pair(tmp_path, db_b, over):
    path = tmp_path / "pair.spice"
    path.write_text(PAIR_NETLIST.format(db_b=db_b))
    comparison = capacitance.compare(path, 0.01, mirror_map=capacitance.parse_mirror("DA:DB", "S,B"))
    assert len(comparison.over_bound) == over  # the total and the coupling to B
    assert comparison.largest.p_name in ("DA total", "DA-B")


@pytest.mark.parametrize("twins, common", [("DA-DB", ""), ("DA:", "S"), ("DA:DB", "DA"), ("DA:DB,DA:DC", "")])
def test_garbled_mirror_fails(twins, common):
    with pytest.raises(capacitance.CapacitanceError):
        capacitance.parse_mirror(twins, common)
