import pytest

import merge_parallel
from merge_parallel import NetlistError

FINGERS = """* cell, extracted by Magic
.subckt cell d s g b
X0 d g s b sky130_fd_pr__nfet_g5v0d10v5 ad=2 pd=4 as=1 ps=2 w=20 l=0.5
X1 s g d b sky130_fd_pr__nfet_g5v0d10v5 ad=3 pd=6 as=4 ps=8 w=20 l=0.5
X2 d g s b sky130_fd_pr__nfet_g5v0d10v5 ad=2 pd=4 as=1 ps=2 w=20 l=0.5
X3 d g2 s b sky130_fd_pr__nfet_g5v0d10v5 ad=2 pd=4 as=1 ps=2 w=20 l=0.5
X4 d g s b sky130_fd_pr__nfet_g5v0d10v5 ad=2 pd=4 as=1 ps=2 w=10 l=0.5
X5 d g s b sky130_fd_pr__pfet_g5v0d10v5 ad=2 pd=4 as=1 ps=2 w=20 l=0.5
Cw0 d s 1e-15
.ends cell
"""


def merged_devices(text):
    return [line.split() for line in merge_parallel.merge(text.splitlines()) if line.startswith("XM")]


def test_parallel_fingers_in_both_orientations_become_one_instance():
    devices = merged_devices(FINGERS)
    assert len(devices) == 4
    first = devices[0]
    assert first[1:6] == ["d", "g", "s", "b", "sky130_fd_pr__nfet_g5v0d10v5"]
    values = dict(word.split("=") for word in first[6:])
    assert values["m"] == "3" and values["mult"] == "3"
    # X1 is seen from its other end: its as and ad swap before the mean
    assert float(values["ad"]) == pytest.approx((2 + 4 + 2) / 3)
    assert float(values["as"]) == pytest.approx((1 + 3 + 1) / 3)
    assert float(values["pd"]) == pytest.approx((4 + 8 + 4) / 3)
    assert float(values["ps"]) == pytest.approx((2 + 6 + 2) / 3)
    assert float(values["w"]) == 20


def test_other_gate_width_or_model_stays_apart_and_capacitors_stay():
    text = merge_parallel.merge(FINGERS.splitlines())
    assert sum(1 for line in text if line.startswith("XM")) == 4
    assert "Cw0 d s 1e-15" in text
    assert text[1] == ".subckt cell d s g b" and text[-1] == ".ends cell"
    assert {line.split()[2] for line in text if line.startswith("XM")} == {"g", "g2"}


def test_garbled_lines_fail():
    with pytest.raises(NetlistError):
        merge_parallel.merge(["X0 d g s sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1"])
    with pytest.raises(NetlistError):
        merge_parallel.merge(["X0 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=one l=1"])
    with pytest.raises(NetlistError):
        merge_parallel.merge(["X0 d g s b sky130_fd_pr__nfet_g5v0d10v5 l=1"])
    with pytest.raises(NetlistError):
        merge_parallel.merge(["X0 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 m=2"])


def test_missing_or_empty_input_fails(tmp_path):
    assert merge_parallel.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert merge_parallel.main([str(empty), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
