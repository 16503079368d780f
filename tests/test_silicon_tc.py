import importlib.util
from pathlib import Path

import pytest

from sentil import spec

ROOT = Path(__file__).resolve().parent.parent

loader = importlib.util.spec_from_file_location("silicon_tc", ROOT / "benches" / "silicon_tc.py")
silicon_tc = importlib.util.module_from_spec(loader)
loader.loader.exec_module(silicon_tc)

ROW = spec.Row(name="vth_fall_trimmed", figure="trim.vth_fall_v", min=1.5795, max=1.6605, unit="V")


def results(fall=1.62, at_27=1.621, code=14, drop=()):
    found = {}
    for variant in silicon_tc.VARIANTS:
        for corner in silicon_tc.CORNERS:
            for temp in silicon_tc.THRESHOLD_TEMPERATURES:
                values = {"code": code, "vth_fall_27c_v": at_27, "vth_fall_v": fall + 0.001 * (temp == 70)}
                found[silicon_tc.Job(variant, corner, "trim", temp).label] = (values, None)
            for temp in silicon_tc.TEMPERATURES:
                found[silicon_tc.Job(variant, corner, "startup", temp).label] = ({"vref_settled_v": 0.3, "i1_na": 15.0,
                                                                                  "settle_us": 40.0}, None)
    for label in drop:
        found[label] = ({}, "the measure found nothing")
    return found


def test_all_within_limits():
    reference, threshold, failures = silicon_tc.evaluate(results(), ROW)
    assert failures == []
    assert len(reference) == 9 and len(threshold) == 9
    assert threshold[0] == ["tt", "14/14", "27 C", "1.62100", "1.62100", "0.0", "0.0", "met"]
    assert threshold[2][5:7] == ["0.0", "0.0"]


def test_a_threshold_outside_the_limits_fails():
    _, threshold, failures = silicon_tc.evaluate(results(fall=1.579), ROW)
    assert [row[2] for row in threshold if row[-1] == "missed"] == ["0 C"] * 3
    assert len(failures) == 3 and "1.57900 V" in failures[0]


def test_a_missing_figure_fails():
    label = silicon_tc.Job("tc", "ff_hot", "trim", 70).label
    _, threshold, failures = silicon_tc.evaluate(results(drop=[label]), ROW)
    assert any("ff_hot trim at 70 C" in failure for failure in failures)
    assert ["ff_hot", "70 C"] in [[row[0], row[2]] for row in threshold]
    assert next(row for row in threshold if row[0] == "ff_hot" and row[2] == "70 C")[-1] == "none"


def test_two_searches_that_disagree_fail():
    found = results()
    found[silicon_tc.Job("tc", "tt", "trim", 70).label][0]["code"] = 15
    _, _, failures = silicon_tc.evaluate(found, ROW)
    assert any("searches disagree" in failure for failure in failures)


def test_config_points_the_cells_at_the_copies():
    text = 'include = "x"\n[library]\nschematic = "netlist/{cell}.spice"\n'
    config = silicon_tc.tc_config(text, "build/silicon_tc/netlist")
    assert 'schematic = "build/silicon_tc/netlist/{cell}.spice"' in config
    with pytest.raises(silicon_tc.RunError, match="0 lines"):
        silicon_tc.tc_config('schematic = "layout/{cell}.spice"\n', "build/silicon_tc/netlist")



def test_a_start_up_with_no_settling_time_is_named():
    found = results()
    assert silicon_tc.unsettled(found) == []
    del found[silicon_tc.Job("tc", "ff_hot", "startup", 70).label][0]["settle_us"]
    assert silicon_tc.unsettled(found) == ["ff_hot 70 C with the TC"]
