# ----------------------------------------------------------------------------
# test_plots.py    run logs read by the datasheet plots
# ----------------------------------------------------------------------------
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "doc"))
import plots  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ----------------------------------------------------------------------------
# Oscillator bands
# ----------------------------------------------------------------------------

def test_bands_of_an_osc_log():
    bands = plots.read_bands(case("osc_tt_27.txt").splitlines())
    assert sorted(bands) == list(range(8))
    assert bands[0] == (348.4, 407.8, 463.2)
    assert bands[7] == (1091.1, 1256.9, 1406.3)


def test_gain_lines_are_not_bands():
    lines = ["band 4: gain at 800 MHz 507.1 / 404.0 / 329.6 MHz/V at VL / VMID / VH"]
    assert plots.read_bands(lines) == {}


def test_repeated_band_fails():
    lines = case("osc_tt_27.txt").splitlines()
    lines.append("band 3: 567.6 / 662.7 / 750.7 MHz at VL / VMID / VH")
    with pytest.raises(SystemExit, match="band 3"):
        plots.read_bands(lines)


def test_missing_point_fails(tmp_path):
    folder = tmp_path / "osc" / "tt_temp_-40"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(case("osc_tt_27.txt"))
    with pytest.raises(SystemExit, match="missing run log"):
        plots.tuning(str(tmp_path), str(tmp_path / "tuning.png"))


def test_nine_points_make_a_figure(tmp_path):
    for corner in plots.CORNERS:
        for temp in plots.TEMPS:
            folder = tmp_path / "osc" / f"{corner}_temp_{temp}"
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(case("osc_tt_27.txt"))
    plots.tuning(str(tmp_path), str(tmp_path / "tuning.png"))
    assert (tmp_path / "tuning.png").stat().st_size > 0


# ----------------------------------------------------------------------------
# pump charge curve
# ----------------------------------------------------------------------------
PUMP_LINES = """vmid_curve_skews_ps: -10.0 10.0 30.0
vmid_curve_charges_fc: -0.8 0.0 0.8
vmid_dc_current_ua: 40.00 (source 42.00, sink 38.00, from skews of 1000 to 1200 ps)
vmid_zero_charge_skew_ps: 10.00
""".splitlines()


def test_pump_curve_reads_skews_from_the_zero_charge_skew():
    curves = plots.read_curves(PUMP_LINES)
    assert curves == {"vmid": ([-20.0, 0.0, 20.0], [-0.8, 0.0, 0.8], 40.0)}


def test_pump_curve_with_a_missing_line_fails():
    with pytest.raises(SystemExit):
        plots.read_curves(PUMP_LINES[:3])


def test_pump_curve_plot_needs_every_corner(tmp_path):
    for corner in ("tt", "ss"):
        folder = tmp_path / "pump" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("\n".join(
            line.replace("vmid_", f"{level}_") for level in ("vl", "vmid", "vh") for line in PUMP_LINES))
    with pytest.raises(SystemExit, match="ff"):
        plots.pump_curve(str(tmp_path), str(tmp_path / "curve.png"))
