# ----------------------------------------------------------------------------
# test_icp_trim.py    pump current trim from model bench logs
# ----------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import icp_trim  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "icp_trim")


def loops():
    found = {}
    for corner in icp_trim.CORNERS:
        with open(os.path.join(CASES, corner, "command.log")) as handle:
            found.update(icp_trim.points(handle.read(), corner))
    return found


def test_reads_every_point_of_the_logs():
    assert len(loops()) == 48


def test_as_run_figures_match_the_bench():
    # ss, -40 C, band 5, VH printed bw_mhz = 2.248 in that run
    bw, _ = icp_trim.evaluate(loops(), 1.0)["ss band 5 VH -40 C"]
    assert bw / 1e6 == pytest.approx(2.248, abs=0.002)


def test_scale_centres_the_geometric_mean():
    found = loops()
    scale = icp_trim.centre_scale(found)
    assert 0.7 < scale < 0.8
    mean = icp_trim.geometric_mean([bw for bw, _ in icp_trim.evaluate(found, scale).values()])
    assert mean == pytest.approx(icp_trim.CENTRE, rel=1e-3)


def test_a_log_without_points_fails():
    with pytest.raises(ValueError):
        icp_trim.points("filter at 27 C\n", "tt")


def test_main_fails_outside_the_window(capsys):
    # That run's filter gives 59.6 degrees at the least point once centred
    assert icp_trim.main([CASES]) == 1
    assert "outside" in capsys.readouterr().out
