# ----------------------------------------------------------------------------
# test_flag_points.py    argument, netlist and spread checks of flag_points
# ----------------------------------------------------------------------------
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))

import flag_points  # noqa: E402
import points       # noqa: E402


def test_arguments_and_netlists_refuse_bad_input(tmp_path):
    folder, jobs = flag_points.arguments([str(tmp_path), "--jobs", "3"])
    assert folder == str(tmp_path) and jobs == 3
    for words in ([], ["--jobs", "2"], [str(tmp_path), "--jobs"], [str(tmp_path), "--jobs", "two"],
                  [str(tmp_path), "--jobs", "0"], [str(tmp_path), "extra"]):
        with pytest.raises(ValueError):
            flag_points.arguments(words)

    part = tmp_path / "part.spice"
    part.write_text(".subckt a x\n.ends a\n")
    target = flag_points.joined([str(part), str(part)], str(tmp_path / "joined.spice"))
    assert open(target).read().count(".subckt a") == 2
    with pytest.raises(FileNotFoundError):
        flag_points.joined([str(part), str(tmp_path / "missing.spice")], str(tmp_path / "no.spice"))


def test_spread_names_the_extreme_points_and_needs_all_nine():
    delays = {point: 5e-9 for point in points.POINTS}
    delays[("ff", -40)] = 4.6e-9
    delays[("ss", 125)] = 7.3e-9
    (least_at, least), (largest_at, largest) = flag_points.spread(delays)
    assert least_at == ("ff", -40) and least == 4.6e-9
    assert largest_at == ("ss", 125) and largest == 7.3e-9

    del delays[("tt", 27)]
    with pytest.raises(ValueError):
        flag_points.spread(delays)
