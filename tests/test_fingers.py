import pytest

from seizecarrier import fingers

NETLIST = """* cell, extracted by Magic
.subckt cell a b out vdd vss
X0 out a tail vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.2 as=0.4 ps=2.4 w=1 l=0.5
X1 tail a out vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=1.8 as=0.1 ps=0.6 w=1 l=0.5
X2 out b tail vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.2 as=0.2 ps=1.2 w=1 l=0.5
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.2 as=9 ps=60 w=1 l=0.5
X4 vdd out vss sky130_fd_pr__res_high_po w=2 l=3
X5 out a tail vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.2 as=0.2 ps=1.2 w=2 l=0.5
C0 out vss 1.5f
.ends
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_parallel_fingers_become_one_device():
    text, count, written = fingers.merge(NETLIST)
    assert (count, written) == (4, 3)
    assert "1 shorted dummies dropped" in text.splitlines()[0]
    merged = next(words for words in devices(text).values() if "m=2" in words)
    assert merged[1:6] == ["out", "a", "tail", "vss", "sky130_fd_pr__nfet_01v8"]
    assert "mult=2" in merged


def test_areas_follow_their_net_when_a_finger_is_drawn_reversed():
    text, _, _ = fingers.merge(NETLIST)
    merged = next(words for words in devices(text).values() if "m=2" in words)
    values = dict(word.split("=") for word in merged if "=" in word)
    # out carries 0.2 and 0.1, tail 0.4 and 0.3
    assert float(values["ad"]) == pytest.approx(0.15)
    assert float(values["as"]) == pytest.approx(0.35)
    assert float(values["pd"]) == pytest.approx(0.9)
    assert float(values["ps"]) == pytest.approx(2.1)


def test_other_gates_and_widths_stay_apart_and_single_fingers_carry_no_multiplier():
    text, _, _ = fingers.merge(NETLIST)
    singles = [words for words in devices(text).values() if "fet" in words[5] and "m=2" not in words]
    assert len(singles) == 2
    assert all(not any(word.startswith(("m=", "mult=")) for word in words) for words in singles)


def test_dummies_are_dropped_and_wiring_and_resistors_kept():
    text, _, _ = fingers.merge(NETLIST)
    assert "X4 vdd out vss sky130_fd_pr__res_high_po w=2 l=3" in text
    assert "C0 out vss 1.5f" in text
    assert "vss vss vss vss" not in text
    assert text.splitlines()[-1] == ".ends"


def test_a_finger_with_unknown_sizes_is_refused():
    with pytest.raises(fingers.NetlistError):
        fingers.merge(NETLIST.replace("w=2 l=0.5", "w=2 l=0.5 nf=2"))
