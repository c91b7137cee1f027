# ----------------------------------------------------------------------------
# test_results.py    README results table from sign-off reports
# ----------------------------------------------------------------------------
import json
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "doc"))
import results  # noqa: E402

ROWS = [
    {"name": "range_low",          "figure": "osc.fmin_mhz",               "max": 680,              "unit": "MHz"},
    {"name": "range_high",         "figure": "osc.fmax_mhz",               "min": 920,              "unit": "MHz"},
    {"name": "static_phase_error", "figure": "loop.static_phase_error_ps", "min": -150, "max": 150, "unit": "ps"},
    {"name": "bandwidth",          "figure": "model.bw_mhz",               "min": 1.5,  "max": 3,   "unit": "MHz"},
    {"name": "phase_margin",       "figure": "model.pm_deg",               "min": 55,               "unit": "deg"},
    {"name": "jitter",             "figure": "model.rj_ps",                "max": 10,               "unit": "ps"},
    {"name": "reference_spur",     "figure": "pump.spur_dbc",              "max": -35,              "unit": "dBc"},
    {"name": "duty_cycle",         "figure": "divider.duty_pct",           "min": 49,   "max": 51,  "unit": "%",
     "stretch": True},
]
FAULTS = [{"name": "lf_short_r1", "fails": "spec:phase_margin"}]
PFDCP_ROWS = [{"name": "pfdcp_phase_offset", "figure": "offset.phase_offset_ps", "min": -150, "max": 150,
               "unit": "ps", "own": False}]
PFDCP_FAULTS = [{"name": "pfdcp_mirror_unit_typo", "fails": "lvs"}]

README = """# project

## 2. Results

Intro sentence, kept as it is.

%s
| old | table |
|---|---|
| a | b |
%s

Paragraph after the table.
""" % (results.BEGIN, results.END)


def report(name):
    with open(os.path.join(CASES, f"results_{name}.json")) as handle:
        return json.load(handle)


def rows(**changed):
    return [dict(row, own=False, **changed.get(row["name"], {})) for row in ROWS]


def lines(case=None, pending=None, table_rows=None):
    found = results.config_lines("stillock", case or report("stillock"), table_rows or rows(), FAULTS,
                                 pending or {})
    return {line["row"]: line for line in found}


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------

def test_upper_limit_met():
    line = lines()["range_low"]
    assert line["limit"] == "at most 680 MHz"
    assert line["figure"] == "560.9 MHz at ff, -40 C"
    assert line["margin"] == "+119.1 MHz"
    assert line["source"] == "osc, schematic"
    assert line["status"] == "met"


def test_lower_limit_met():
    line = lines()["range_high"]
    assert line["limit"] == "at least 920 MHz"
    assert line["figure"] == "995.2 MHz at ss, 125 C"
    assert line["margin"] == "+75.2 MHz"


def test_upper_limit_missed_is_negative():
    line = lines()["jitter"]
    assert line["margin"] == "-7.765 ps"
    assert line["figure"] == "17.765 ps at ss; 3 of 3 values outside"
    assert line["status"] == "failed"


def test_two_sided_limit_takes_the_nearer_side():
    found = lines()
    assert found["static_phase_error"]["limit"] == "within +/-150 ps"
    assert found["static_phase_error"]["margin"] == "+130.63 ps"
    assert found["bandwidth"]["limit"] == "1.5 to 3 MHz"
    assert found["bandwidth"]["margin"] == "-0.201 MHz"


def test_stretch_row_from_its_note():
    line = lines()["duty_cycle"]
    assert line["figure"] == "50.328% at tt, sample 6"
    assert line["margin"] == "+0.672%"
    assert line["status"] == "met (stretch)"


# ----------------------------------------------------------------------------
# Status
# ----------------------------------------------------------------------------

def test_pending_row_takes_the_first_clause_of_its_reason():
    assert lines()["bandwidth"]["status"] == "pending: best 1.30 to 2.97 MHz at ss in the sign-off run"


def test_pending_list_reason_comes_before_the_report():
    pending = {"stillock:spec:band*": "best 1.31 MHz at ss. Attempts are recorded."}
    assert lines(pending=pending)["bandwidth"]["status"] == "pending: best 1.31 MHz at ss"


def test_long_reason_is_cut_at_a_dozen_words():
    reason = "best 0 band steps at tt and at the fast-hot crossing over the ramp from -40 C, 1 at ss"
    assert results.shorten(reason) == "best 0 band steps at tt and at the fast-hot crossing ..."


def test_run_with_no_value_fails_with_its_reason():
    line = lines()["reference_spur"]
    assert line["figure"] == ("no figure: 1 of 3 runs gave no value: at ff, the command of bench pump "
                              "had not finished after 20 minutes")
    assert line["margin"] == ""
    assert line["status"] == "failed"


def test_fault_caught():
    line = lines()["lf_short_r1 (fault)"]
    assert line["limit"] == "fails spec:phase_margin"
    assert line["figure"] == "35.83 deg at ff; 50 of 50 values outside"
    assert line["source"].startswith("model, ")
    assert line["status"] == "caught"


def test_drawn_checks_and_their_fault():
    found = results.config_lines("pfdcp", report("pfdcp"), PFDCP_ROWS, PFDCP_FAULTS, {})
    found = {line["row"]: line for line in found}
    assert list(found) == ["pfdcp_phase_offset (pfdcp)", "corners (pfdcp)", "drc (pfdcp)", "lvs (pfdcp)",
                           "pex (pfdcp)", "pfdcp_mirror_unit_typo (pfdcp, fault)"]
    assert found["pfdcp_phase_offset (pfdcp)"]["margin"] == "+88.32 ps"
    assert found["pex (pfdcp)"]["figure"] == "2040 fF and 0 resistors of wiring"
    assert found["pfdcp_mirror_unit_typo (pfdcp, fault)"]["figure"] == (
        "xcp/xpin is pfet_01v8_lvt W=16 L=2 in the schematic and W=8 L=2 in the layout")


# ----------------------------------------------------------------------------
# Reports that can't be read
# ----------------------------------------------------------------------------

def test_missing_item_fails():
    case = report("stillock")
    case["checks"]["spec"]["items"] = [item for item in case["checks"]["spec"]["items"]
                                       if item["name"] != "range_low"]
    with pytest.raises(SystemExit, match="range_low has no item"):
        lines(case)


def test_missing_stretch_note_fails():
    case = report("stillock")
    case["checks"]["spec"]["notes"] = []
    with pytest.raises(SystemExit, match="stretch row duty_cycle"):
        lines(case)


def test_missing_fault_fails():
    case = report("stillock")
    case["checks"]["faults"]["items"] = []
    with pytest.raises(SystemExit, match="lf_short_r1 has no item"):
        lines(case)


@pytest.mark.parametrize("text", ["560.9 MHz (at most 680) near ff", "done"])
def test_unreadable_met_figure_fails(text):
    case = report("stillock")
    case["checks"]["spec"]["items"][0]["text"] = text
    with pytest.raises(SystemExit, match="range_low|cannot read"):
        lines(case)


def test_unknown_status_fails():
    case = report("stillock")
    case["checks"]["spec"]["items"][0]["status"] = "skipped"
    with pytest.raises(SystemExit, match="unknown status"):
        lines(case)


def test_figure_judged_against_other_limits_fails():
    with pytest.raises(SystemExit, match="range_low was judged"):
        lines(table_rows=rows(range_low={"max": 700}))


def test_missing_report_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing report"):
        results.read_report(str(tmp_path), "stillock")


def test_every_project_row_has_a_source():
    for config in results.CONFIGS:
        project_rows, _ = results.read_rows(ROOT, config)
        assert project_rows
        for row in project_rows:
            assert row["figure"].rpartition(".")[0] in results.SOURCES


# ----------------------------------------------------------------------------
# README markers
# ----------------------------------------------------------------------------

def test_rewrite_leaves_the_rest_untouched():
    table = results.table(list(lines().values()))
    written = results.rewrite(README, table)
    before, _, after = README.partition(results.BEGIN)
    assert written.startswith(before + results.BEGIN + "\n\n| Row ")
    assert written.endswith("\n\n" + results.END + after.partition(results.END)[2])
    assert "| old |" not in written
    assert results.rewrite(written, table) == written


def test_rewrite_without_markers_fails():
    with pytest.raises(SystemExit, match="one pair of lines"):
        results.rewrite(README.replace(results.END, ""), "| a |\n")


def test_a_configuration_can_name_its_own_source():
    assert results.source("osc", "vco") == "osc, extracted vco alone, schematic bias and div2"
    assert results.source("osc", "stillock") == "osc, schematic"
    with pytest.raises(SystemExit):
        results.source("nobench", "vco")
