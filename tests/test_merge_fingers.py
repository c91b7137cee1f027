# ----------------------------------------------------------------------------
# test_merge_fingers.py    parallel fingers of an extracted netlist
# ----------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import merge_fingers  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"


def lines(*body):
    return [".subckt vco a b vss"] + list(body) + [".ends"]


def test_fingers_in_both_orientations_become_one_device():
    out = merge_fingers.merge(lines(
        f"X1 d g s vss {NFET} ad=1 pd=3 as=2 ps=5 w=4 l=0.5",
        f"X2 s g d vss {NFET} ad=7 pd=11 as=0.5 ps=2 w=4 l=0.5",
        f"X3 d g s vss {NFET} ad=1 pd=3 as=2 ps=5 w=4 l=0.5",
        "C1 d s 1.5f"))
    devices = [line for line in out if line.startswith("X")]
    assert devices == [f"X1 d g s vss {NFET} w=4 l=0.5 m=3 ad=0.833333 as=3.66667 pd=2.66667 ps=7"]
    assert "C1 d s 1.5f" in out


def test_other_gates_widths_and_lengths_stay_apart():
    out = merge_fingers.merge(lines(
        f"X1 d g s vss {NFET} ad=1 pd=3 as=1 ps=3 w=4 l=0.5",
        f"X2 d h s vss {NFET} ad=1 pd=3 as=1 ps=3 w=4 l=0.5",
        f"X3 d g s vss {NFET} ad=1 pd=3 as=1 ps=3 w=2 l=0.5",
        f"X4 d g s vss {NFET} ad=1 pd=3 as=1 ps=3 w=4 l=1",
        f"X5 d g t vss {NFET} ad=1 pd=3 as=1 ps=3 w=4 l=0.5",
        "X6 d s sky130_fd_pr__cap_mim_m3_1 l=5 w=5"))
    assert sum(line.startswith("X") and "m=1" in line for line in out) == 5
    assert "X6 d s sky130_fd_pr__cap_mim_m3_1 l=5 w=5" in out


def test_magic_suffixes_are_read():
    out = merge_fingers.merge(lines(
        f"X1 vss g vss vss {NFET} ad=2.8 pd=20.28 as=215.8 ps=1.62078k w=20 l=8",
        f"X2 vss g vss vss {NFET} ad=2.8 pd=20.28 as=2.8 ps=20.28 w=20 l=8"))
    device = next(line for line in out if line.startswith("X"))
    assert "m=2" in device and "ps=820.53" in device


@pytest.mark.parametrize("body", [
    [f"X1 d g s vss {NFET} ad=1 pd=3 w=4 l=0.5"],
    [f"X1 d g s vss {NFET} ad=1 pd=3 as=x ps=3 w=4 l=0.5"],
    [f"X1 d g s vss {NFET} ad=1 pd=3 as=1 ps=3 w=4 l=0.5 m=2"],
    [f"X1 d g s vss {NFET} ad=1 pd=3 as=1 ps=3 w=4 l=0.5 junk"],
])
def test_garbled_fingers_fail(body):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(lines(*body))


def test_a_netlist_without_end_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge([".subckt vco a", f"X1 d g s vss {NFET} ad=1 pd=3 as=1 ps=3 w=4 l=0.5"])


def test_missing_input_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "merge_fingers.py"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1 and not (tmp_path / "out.spice").exists()
