import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import merge_devices  # noqa: E402

PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def netlist(*lines):
    return "\n".join([".subckt core out vdd", *lines, ".ends"]) + "\n"


def instances(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def parameters(line):
    return merge_devices.parse_instance(line)[3]


def test_swapped_units_keep_areas_on_their_nets():
    # the second unit is drawn mirrored: its drain is on vdd, with the larger area there
    text = netlist(
        f"X1 out g vdd vdd {PFET} ad=1 pd=4 as=3 ps=8 w=2 l=1",
        f"X2 vdd g out vdd {PFET} ad=5 pd=12 as=2 ps=6 w=2 l=1",
    )
    merged, before, after = merge_devices.merge(text)
    assert (before, after) == (2, 1)
    line = instances(merged)["X1"]
    assert line.split()[1:5] == ["out", "g", "vdd", "vdd"]
    values = parameters(line)
    assert values["m"] == 2
    assert values["mult"] == 2
    # out carries 1 + 2 and vdd carries 3 + 5, each as the mean of two units
    assert values["ad"] == pytest.approx(1.5)
    assert values["as"] == pytest.approx(4.0)
    assert values["pd"] == pytest.approx(5.0)
    assert values["ps"] == pytest.approx(10.0)


def test_existing_m_counts_as_units():
    text = netlist(
        f"X1 out g vdd vdd {PFET} ad=1 pd=4 as=1 ps=4 w=2 l=1 M=3",
        f"X2 out g vdd vdd {PFET} ad=2 pd=6 as=2 ps=6 w=2 l=1",
    )
    values = parameters(instances(merge_devices.merge(text)[0])["X1"])
    assert values["m"] == 4
    assert values["ad"] == pytest.approx((3 * 1 + 2) / 4)


@pytest.mark.parametrize("other", [
    f"X2 out g vdd vdd {PFET} ad=1 pd=4 as=1 ps=4 w=2 l=2",
    f"X2 out h vdd vdd {PFET} ad=1 pd=4 as=1 ps=4 w=2 l=1",
    f"X2 out g vdd out {PFET} ad=1 pd=4 as=1 ps=4 w=2 l=1",
    f"X2 out g mid vdd {PFET} ad=1 pd=4 as=1 ps=4 w=2 l=1",
])
def test_units_that_differ_stay_apart(other):
    text = netlist(f"X1 out g vdd vdd {PFET} ad=1 pd=4 as=1 ps=4 w=2 l=1", other)
    merged, before, after = merge_devices.merge(text)
    assert (before, after) == (2, 2)
    assert set(instances(merged)) == {"X1", "X2"}


def test_capacitors_merge_and_other_lines_pass():
    text = netlist(
        "X1 out vdd sky130_fd_pr__cap_mim_m3_1 l=12 w=12",
        "X2 out vdd sky130_fd_pr__cap_mim_m3_1 l=12 w=12",
        "X3 a out vdd sky130_fd_pr__res_high_po_0p69 l=40",
        "X4 b out vdd sky130_fd_pr__res_high_po_0p69 l=40",
        "C0 out vdd 1.5f",
    )
    merged, before, after = merge_devices.merge(text)
    assert (before, after) == (4, 3)
    assert parameters(instances(merged)["X1"])["m"] == 2
    assert "X3 a out vdd" in merged and "X4 b out vdd" in merged
    assert "C0 out vdd 1.5f" in merged


def test_units_of_two_subcircuits_stay_apart():
    unit = f"out g vdd vdd {PFET} ad=1 pd=4 as=1 ps=4 w=2 l=1"
    text = netlist(f"X1 {unit}") + netlist(f"X2 {unit}").replace(".subckt core", ".subckt other")
    merged, before, after = merge_devices.merge(text)
    assert (before, after) == (2, 2)
    assert merged.index("X1") < merged.index(".subckt other") < merged.index("X2")


def test_continuation_lines_are_joined():
    text = ".subckt core out vdd\n+ mid\n" + f"X1 out g vdd vdd {PFET} ad=1 pd=4\n+ as=1 ps=4 w=2 l=1\n.ends\n"
    merged, _, _ = merge_devices.merge(text)
    assert ".subckt core out vdd mid" in merged
    assert parameters(instances(merged)["X1"])["ps"] == pytest.approx(4)


@pytest.mark.parametrize("line", [
    f"X1 out g vdd vdd {PFET} ad=1 pd=4 as=x ps=4 w=2 l=1",
    f"X1 out g vdd vdd {PFET} ad= pd=4 as=1 ps=4 w=2 l=1",
    f"X1 out g vdd {PFET} ad=1 pd=4 as=1 ps=4 w=2 l=1",
])
def test_garbled_instance_fails(line):
    with pytest.raises(merge_devices.NetlistError):
        merge_devices.merge(netlist(line))


def test_missing_or_empty_input_fails(tmp_path):
    assert merge_devices.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    (tmp_path / "empty.spice").write_text("* nothing\n")
    assert merge_devices.main([str(tmp_path / "empty.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
