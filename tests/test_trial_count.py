# ----------------------------------------------------------------------------
# test_trial_count.py    feedback count of the band trial in Icarus
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
BENCH = os.path.join(HERE, "cases", "trial_bench.sv")
SOURCES = [os.path.join(ROOT, "rtl", name) for name in
           ("stillock_fcount.sv", "stillock_trial.sv", "stillock_fbsense.sv")]

# 256 reference cycles of 20 ns, both edges of fb_half
WINDOW_NS = 256 * 20.0

@pytest.fixture(scope="module")
def image(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not installed"
    path = str(tmp_path_factory.mktemp("trial") / "trial_bench.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", path, "-s", "trial_bench"] + SOURCES + [BENCH],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return path


def parse(text):
    """The bench's four figures; a missing or garbled one fails."""
    figures = {}
    for name in ("done", "cycles", "fast", "frequency"):
        found = re.findall(r"^%s = (\d+)$" % name, text, re.M)
        if len(found) != 1:
            raise ValueError("trial bench printed no single %s line" % name)
        figures[name] = int(found[0])
    return figures


def run(image, period_ps, phase_ps=3000, stuck=0, counted=1):
    result = subprocess.run(["vvp", "-n", image, "+period_ps=%d" % period_ps, "+phase_ps=%d" % phase_ps,
                             "+stuck=%d" % stuck, "+counted=%d" % counted],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = parse(result.stdout)
    assert figures["done"] == 1, "trial never ended"
    return figures


def expected(period_ps):
    return WINDOW_NS / (period_ps / 2000.0)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
# fb_half is sampled at 50 MHz to find a stall, so a rate near a multiple of
# 50 MHz reads as a stall (too fast) and the faster rates here avoid one.
@pytest.mark.parametrize("period_ps", [40000, 42553, 35746, 80000, 30000])
def test_count_within_one_edge(image, period_ps):
    # 25 MHz in lock, bands 6% below and 11.9% above, half and 1.33 times the rate
    figures = run(image, period_ps)
    assert abs(figures["frequency"] - expected(period_ps)) < 1.0
    assert figures["fast"] == 0


def test_count_in_lock_is_the_target(image):
    assert run(image, 40000)["frequency"] in (255, 256, 257)
    assert run(image, 40000, phase_ps=17000)["frequency"] in (255, 256, 257)


def test_both_edges_resolve_one_count(image):
    # A count taken on one edge and doubled is always even and misses by up
    # to two counts; each phase here must land within one.
    counts = [run(image, 39000, phase_ps=phase)["frequency"] for phase in (1000, 5000, 9000, 13000,
                                                                          17000, 21000)]
    assert all(abs(count - expected(39000)) < 1.0 for count in counts)
    assert any(count % 2 for count in counts)


def test_faster_band_counts_higher(image):
    slow = run(image, 42553)["frequency"]
    fast = run(image, 35746)["frequency"]
    assert slow < 256 < fast
    assert run(image, 35746, phase_ps=11000)["frequency"] > run(image, 42553, phase_ps=11000)["frequency"]


def test_count_saturates_instead_of_wrapping(image):
    assert run(image, 4100)["frequency"] == 1022


# ----------------------------------------------------------------------------
# Missing feedback and uncounted trials
# ----------------------------------------------------------------------------
def test_stalled_feedback_reads_too_fast(image):
    figures = run(image, 40000, stuck=1)
    assert figures["fast"] == 1
    assert figures["frequency"] == 1023
    assert figures["cycles"] < 40


def test_uncounted_trial_reads_no_count(image):
    figures = run(image, 40000, counted=0)
    assert figures["frequency"] == 0
    assert figures["cycles"] < run(image, 40000)["cycles"]


def test_counted_trial_holds_after_the_window(image):
    # start, settle, flush, window and hold
    assert run(image, 40000)["cycles"] == 1 + 16 + 4 + 256 + 48


@pytest.mark.parametrize("text", ["", "done = 1\ncycles = 12\nfast = 0\n",
                                  "done = 1\ncycles = 12\nfast = 0\nfrequency = x\n",
                                  "done = 1\ndone = 1\ncycles = 12\nfast = 0\nfrequency = 3\n"])
def test_garbled_bench_output_fails(text):
    with pytest.raises(ValueError):
        parse(text)
