import pytest

from letra import reduce

CASE = """\
* extracted by Magic
.subckt letra_case A B G VDD VSS
X0 A G B VDD sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=5u l=1u pre_layout=0
X1 B G A VDD sg13_hv_pmos ad=3p pd=8u as=5p ps=12u w=5u l=1u pre_layout=0
X2 VSS VSS VSS VSS sg13_hv_nmos ad=0.3p pd=2u as=0.32171n ps=1.861m w=1u l=2u pre_layout=0
X3 A B G VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=2u pre_layout=0
X4 A G B VDD sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=5u l=0.5u pre_layout=0
C0 A VSS 1.5f
R0 net_1 0 1e15
.ends letra_case
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def values(line):
    return dict(word.split("=") for word in line.split()[6:])


def test_parallel_fingers_merge_with_drain_and_source_lined_up():
    text, fingers, kept, dropped = reduce.reduce(CASE)
    merged = values(devices(text)["X0"])
    assert float(merged["w"]) == pytest.approx(10e-6)
    # X1 is turned round, so its source area joins X0's drain area
    assert float(merged["ad"]) == pytest.approx(6e-12)
    assert float(merged["as"]) == pytest.approx(5e-12)
    assert float(merged["pd"]) == pytest.approx(16e-6)
    assert float(merged["ps"]) == pytest.approx(14e-6)
    assert merged["ng"] == "2"
    assert "X1" not in devices(text)
    assert (fingers, kept, dropped) == (4, 3, 1)


def test_shorted_dummy_is_dropped_and_others_kept():
    text, *_ = reduce.reduce(CASE)
    assert "X2" not in devices(text)
    assert "X3" in devices(text)
    # a different length is another device
    assert values(devices(text)["X4"])["l"] == "0.5u"
    assert "C0 A VSS 1.5f" in text and "R0 net_1 0 1e15" in text


def test_numbers_keep_their_scale():
    assert reduce.number("0.10322m") == pytest.approx(1.0322e-4)
    assert reduce.number("14.45465p") == pytest.approx(14.45465e-12)
    assert reduce.number("2e-6") == pytest.approx(2e-6)
    assert reduce.number("3meg") == pytest.approx(3e6)
    with pytest.raises(ValueError):
        reduce.number("1.2x")


def test_garbled_device_line_fails():
    with pytest.raises(ValueError, match="unparsed"):
        reduce.reduce(CASE.replace("pre_layout=0\nX1", "pre_layout\nX1"))


def test_missing_or_empty_netlist_fails(tmp_path):
    with pytest.raises(SystemExit, match="no such file"):
        reduce.main(["reduce.py", str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")])
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(SystemExit, match="no subcircuit"):
        reduce.main(["reduce.py", str(empty), str(tmp_path / "out.spice")])
