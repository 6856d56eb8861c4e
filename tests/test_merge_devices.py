import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import merge_devices

NETLIST = """* dtc, extracted by Magic
.subckt dtc a b vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=3 w=0.42 l=0.15
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.6 ps=6 w=0.42 l=0.15
X2 a h vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X3 b a sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X4 b a sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X5 b b sky130_fd_pr__cap_mim_m3_1 l=1 w=1
C0 a vss 1.5f
.ends
"""


def test_parallel_fingers_merge_with_their_junctions_summed_either_way_round():
    out = merge_devices.merge(NETLIST.splitlines())
    fingers = [line for line in out if line.startswith("X0 ")]
    assert fingers == ["X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.35 pd=3.5 as=0.25 ps=2.5 "
                       "w=0.42 l=0.15 m=2 mult=2"]
    assert any(line.startswith("X2 a h vss vss") and "m=" not in line for line in out)


def test_units_merge_the_dummy_goes_and_parasitics_stay():
    out = merge_devices.merge(NETLIST.splitlines())
    assert "X3 b a sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 mult=2" in out
    assert not any(line.startswith("X5 ") for line in out)
    assert "C0 a vss 1.5f" in out
    assert out[1] == ".subckt dtc a b vss" and out[-1] == ".ends"


def test_a_device_without_its_size_fails():
    with pytest.raises(KeyError):
        merge_devices.merge(["X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=3 l=0.15"])
