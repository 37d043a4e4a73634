# ---------------------------------------------------------------------------
# test_merge_fingers.py   parallel fingers merged into one instance
# ---------------------------------------------------------------------------
import pytest

from kitharv import merge_fingers
from conftest import CASES


@pytest.fixture
def merged(tmp_path):
    """The merged netlist of tests/cases/fingers.spice as its instance lines, by name."""
    target = tmp_path / "fingers.spice"
    merge_fingers.merge_file(CASES / "fingers.spice", target)
    lines = target.read_text().splitlines()
    return {line.split()[0]: line for line in lines if line[:1] in "XC"}, lines


def parameters(line):
    return {key: float(value) for key, value in
            (word.split("=") for word in line.split() if "=" in word)}


# ---- known answers ---------------------------------------------------------

def test_three_fingers_with_swapped_drain_become_one(merged):
    instances, _ = merged
    device = parameters(instances["X0"])
    assert instances["X0"].split()[1:6] == ["OUT", "A", "GND", "GND", "sky130_fd_pr__nfet_01v8"]
    assert device["w"] == pytest.approx(6)
    assert device["nf"] == 3
    assert device["l"] == pytest.approx(0.15)
    # X1 has OUT as its source: its as and ps go to the drain side
    assert device["ad"] == pytest.approx(0.33 + 0.33 + 0.33)
    assert device["pd"] == pytest.approx(2.33 + 2.33 + 2.33)
    assert device["as"] == pytest.approx(0.58 + 0.58 + 0.29)
    assert device["ps"] == pytest.approx(4.58 + 4.58 + 2.29)
    assert "X1" not in instances and "X2" not in instances


def test_two_fingers_become_one(merged):
    instances, _ = merged
    device = parameters(instances["X3"])
    assert device["w"] == pytest.approx(0.84)
    assert device["nf"] == 2
    assert device["ad"] == pytest.approx(0.24)
    assert device["ps"] == pytest.approx(2.84)
    assert "X4" not in instances


def test_other_length_gate_bulk_or_model_stay_apart(merged):
    instances, _ = merged
    for name in ("X5", "X6", "X7", "X8"):
        device = parameters(instances[name])
        assert device["w"] == pytest.approx(2) and device["nf"] == 1, name


def test_capacitors_and_resistors_pass_unchanged(merged):
    instances, lines = merged
    source = (CASES / "fingers.spice").read_text().splitlines()
    for name in ("X9", "X10", "Cw0", "Cw1"):
        assert instances[name] in source, name
    assert lines[-1] == ".ends fingers"
    assert sum(1 for line in lines if line.startswith(".subckt fingers A B OUT VDD GND")) == 1


def test_transistor_count_before_and_after(tmp_path):
    before, after = merge_fingers.merge_file(CASES / "fingers.spice", tmp_path / "out.spice")
    # X11 and X13 are shorted dummies, left out
    assert (before, after) == (11, 6)


def test_shorted_dummies_are_left_out(merged):
    instances, lines = merged
    for name in ("X11", "X12", "X13"):
        assert name not in instances, name
    assert "3 shorted dummies left out" in lines[0]


def test_existing_nf_adds_up():
    lines = [(1, ".subckt two A GND"),
             (2, "X0 A A GND GND sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1 as=1 pd=1 ps=1"),
             (3, "X1 A A GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=1 as=1 pd=1 ps=1"),
             (4, ".ends two")]
    merged = merge_fingers.merge_netlist(lines)
    device = parameters(merged[1])
    assert (device["w"], device["nf"]) == (6, 3)


# ---- refused inputs --------------------------------------------------------

def test_missing_file_is_named(tmp_path):
    with pytest.raises(merge_fingers.NetlistError, match="nothere.spice: no such netlist"):
        merge_fingers.merge_file(tmp_path / "nothere.spice", tmp_path / "out.spice")


def test_garbled_line_is_named(tmp_path):
    with pytest.raises(merge_fingers.NetlistError, match="fingers_garbled.spice:4: parameter 'pd=' is not a number"):
        merge_fingers.merge_file(CASES / "fingers_garbled.spice", tmp_path / "out.spice")
    assert not (tmp_path / "out.spice").exists()


def test_transistor_with_three_nets_is_refused():
    lines = [(1, ".subckt one A GND"), (2, "X0 A GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15"), (3, ".ends one")]
    with pytest.raises(merge_fingers.NetlistError, match="netlist:2: transistor X0 has 3 nets"):
        merge_fingers.merge_netlist(lines)


def test_netlist_without_ends_is_refused():
    lines = [(1, ".subckt one A GND"), (2, "Cw0 A GND 1e-15")]
    with pytest.raises(merge_fingers.NetlistError, match="no .ends"):
        merge_fingers.merge_netlist(lines)


def test_empty_netlist_is_refused(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(merge_fingers.NetlistError, match="empty.spice: no .subckt"):
        merge_fingers.merge_file(empty, tmp_path / "out.spice")


def test_command_line_fails_with_the_file_named(tmp_path, capsys):
    assert merge_fingers.main([str(tmp_path / "gone.spice"), str(tmp_path / "out.spice")]) == 1
    assert "gone.spice: no such netlist" in capsys.readouterr().err
