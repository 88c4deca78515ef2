# -----------------------------------------------------------------------------
# test_stage_coupling.py : mirrored wiring capacitance of the extracted array
# -----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

LAYOUT = os.path.join(os.path.dirname(__file__), "..", "layout")
sys.path.insert(0, LAYOUT)
import stages  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "coupling")


def read(name="mirrored.spice"):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def rows_of(text):
    return stages.mirrored_differences(stages.net_capacitance(text))


def femto(rows):
    """Net pair to its two totals and their difference, in fF."""
    return {(net, mirror): (value * 1e15, other * 1e15, (value - other) * 1e15)
            for net, mirror, value, other in rows}


def without(text, *names):
    return "".join(line for line in text.splitlines(keepends=True)
                   if not line.startswith(tuple(f"{name} " for name in names)))


# -----------------------------------------------------------------------------
# Known answer
# -----------------------------------------------------------------------------

def test_pairs_in_order():
    pairs = [(net, mirror) for net, mirror, *_ in rows_of(read())]
    assert pairs[:6] == [("t1", "t5"), ("b1", "b5"), ("cp1", "cp5"), ("cn1", "cn5"),
                         ("sp1", "sp5"), ("sn1", "sn5")]
    assert pairs[6:12] == [("t2", "t4"), ("b2", "b4"), ("cp2", "cp4"), ("cn2", "cn4"),
                           ("sp2", "sp4"), ("sn2", "sn4")]
    assert pairs[12:] == [("pa", "pb"), ("na", "nb")]


@pytest.mark.parametrize("pair, expected", [
    (("t1", "t5"), (76.3, 69.5, 6.8)),
    (("b1", "b5"), (19.2, 15.3, 3.9)),
    (("cp1", "cp5"), (28.0, 36.3, -8.3)),
    (("cn1", "cn5"), (10.0, 10.0, 0.0)),
    (("sp1", "sp5"), (12.0, 10.0, 2.0)),
    (("t2", "t4"), (10.0, 10.0, 0.0)),
    (("cn2", "cn4"), (16.0, 11.0, 5.0)),
    (("sn2", "sn4"), (11.0, 16.0, -5.0)),
    (("pa", "pb"), (52.0, 40.2, 11.8)),
    (("na", "nb"), (10.0, 10.0, 0.0)),
])
def test_known_totals(pair, expected):
    assert femto(rows_of(read()))[pair] == pytest.approx(expected, abs=1e-9)


def test_known_largest():
    net, mirror, value, other = stages.largest_difference(rows_of(read()))
    assert (net, mirror) == ("pa", "pb")
    assert (value - other) * 1e15 == pytest.approx(11.8)


def test_printed_table(tmp_path, capsys):
    path = tmp_path / "stages_merged.spice"
    path.write_text(read())
    assert stages.coupling_main([str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"mirrored wiring capacitance in {path}"
    assert len(lines) == 2 + 14 + 1
    assert lines[2 + 2].split() == ["cp1", "28.00", "cp5", "36.30", "-8.30"]
    assert lines[2 + 6].split() == ["t2", "10.00", "t4", "10.00", "0.00"]
    assert lines[-1] == "largest mirrored capacitance difference = 11.80 fF (pa against pb)"


# -----------------------------------------------------------------------------
# Largest of unequal pairs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1], ids=["as listed", "reversed"])
def test_largest_in_either_order(order):
    rows = [("a", "b", 1e-15, 5e-15), ("c", "d", 3e-15, 0.0), ("e", "f", 2e-15, 2e-15)]
    assert stages.largest_difference(rows[::order])[:2] == ("a", "b")
    rows = [("a", "b", 5e-15, 1e-15), ("c", "d", 0.0, 4.5e-15)]
    assert stages.largest_difference(rows[::order])[:2] == ("c", "d")


def test_larger_mirror_side_still_largest():
    text = read().replace("Cw6 pa vpcas", "Cw6 pb vpcas").replace("Cw7 pb vpcas", "Cw7 pa vpcas")
    rows = rows_of(text)
    assert femto(rows)[("pa", "pb")] == pytest.approx((40.2, 52.0, -11.8))
    assert stages.largest_difference(rows)[:2] == ("pa", "pb")
    assert stages.largest_difference(rows[::-1])[:2] == ("pa", "pb")


def test_largest_ahead_of_smaller_ones():
    rows = rows_of(without(read(), "Cw6", "Cw7"))
    for listed in (rows, rows[::-1]):
        net, mirror, value, other = stages.largest_difference(listed)
        assert (net, mirror) == ("cp1", "cp5")
        assert (value - other) * 1e15 == pytest.approx(-8.3)


def test_no_rows_fails():
    with pytest.raises(stages.CouplingError):
        stages.largest_difference([])


# -----------------------------------------------------------------------------
# Continuations and dot-cards
# -----------------------------------------------------------------------------

def test_continuation_counts_once():
    joined = read().replace("Cw10 sn4 cn2\n+ 3e-15", "Cw10 sn4 cn2 3e-15")
    assert femto(rows_of(joined)) == femto(rows_of(read()))
    split = read().replace("Cw2 b1 vss 9.2e-15", "Cw2 b1\n+ vss\n+ 9.2e-15")
    assert femto(rows_of(split)) == femto(rows_of(read()))


def test_stray_cards_are_read_past():
    text = read().replace(".subckt stages", "* comment\n\n.subckt stages", 1)
    text = text.replace("* unequal wiring", ".global vdd vss\n* unequal wiring")
    text += ".end\n"
    assert femto(rows_of(text)) == femto(rows_of(read()))


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("old, new", [
    ("Cw2 b1 vss 9.2e-15", "Cw2 b1 vss 9.2x"),
    ("Cw2 b1 vss 9.2e-15", "Cw2 b1 vss"),
    ("Cw2 b1 vss 9.2e-15", "Cw2 b1 vss 9.2e-15 m=2"),
    ("Cw2 b1 vss 9.2e-15", "Cw2 b1 vss -9.2e-15"),
    ("Cw2 b1 vss 9.2e-15", "Cw2 b1 b1 9.2e-15"),
    ("Cw2 b1 vss 9.2e-15", "R2 b1 vss 9.2k"),
    ("Cw2 b1 vss 9.2e-15", "b1 vss 9.2e-15"),
    ("Cw2 b1 vss 9.2e-15", ".include other.spice"),
    ("Cw2 b1 vss 9.2e-15", ".param cw=9.2f"),
    ("Cw2 b1 vss 9.2e-15", ".subckt other b1 vss"),
    ("* -----", "+ -----"),
])
def test_garbled_line_fails(old, new):
    text = read()
    assert old in text
    with pytest.raises(stages.CouplingError):
        rows_of(text.replace(old, new, 1))


def test_capacitor_ahead_of_subckt_fails():
    text = read().replace(".subckt stages", "Cw99 t1 vss 1f\n.subckt stages")
    with pytest.raises(stages.CouplingError, match="outside"):
        rows_of(text)


@pytest.mark.parametrize("name, net", [("Csn5", "sn5"), ("Cnb", "nb"), ("Ct2", "t2")])
def test_missing_net_fails(name, net):
    with pytest.raises(stages.CouplingError, match=f"net {net} "):
        rows_of(without(read(), name))


@pytest.mark.parametrize("case", ["missing", "empty", "garbled", "missing net"])
def test_main_fails(case, tmp_path, capsys):
    path = tmp_path / "stages_merged.spice"
    if case == "empty":
        path.write_text("")
    elif case == "garbled":
        path.write_text(read().replace("1.8e-14", "1.8e-14 x"))
    elif case == "missing net":
        path.write_text(without(read(), "Cpa", "Cw6", "Cw8"))
    assert stages.coupling_main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith(f"stages: {path}: ")


def test_main_needs_one_netlist(capsys):
    assert stages.coupling_main([]) == 2


def test_command_line_without_klayout(tmp_path):
    path = tmp_path / "stages_merged.spice"
    path.write_text(read())
    script = os.path.join(LAYOUT, "stages.py")
    done = subprocess.run([sys.executable, script, "--coupling", str(path)],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.splitlines()[-1].endswith("= 11.80 fF (pa against pb)")
    done = subprocess.run([sys.executable, script, "--coupling", str(tmp_path / "absent.spice")],
                          capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""
