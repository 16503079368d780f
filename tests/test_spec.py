from pathlib import Path

import pytest

from sentil import spec

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def config():
    return spec.load_config("tests/cases/spec_config.toml", ROOT)


def test_included_rows_add_up():
    loaded = config()
    assert [row.name for row in loaded["rows"]][-1] == "supply_low_trip"
    assert {"ref_startup", "iq_typ", "supply_low_trip"} <= {row.name for row in loaded["rows"]}
    assert [corner["name"] for corner in loaded["corner"]] == ["tt"]
    assert [bench["name"] for bench in loaded["bench"]] == ["trip"]


def test_max_before_min_reads_the_same():
    row = spec.row_named(config(), "supply_low_trip")
    assert (row.min, row.max) == (1.0, 1.45)
    assert spec.limit_text(row) == "1 to 1.45 V"


def test_upside_down_limits_are_refused():
    with pytest.raises(spec.SpecError, match="lies above max"):
        spec.load_config("tests/cases/spec_upside_down.toml", ROOT)


@pytest.mark.parametrize("value, verdict", [(0.99, "missed"), (1.0, "met"), (1.2, "met"), (1.45, "met"),
                                            (1.46, "missed")])
def test_judge_between_limits(value, verdict):
    assert spec.judge(value, spec.row_named(config(), "supply_low_trip")) == verdict


def test_judge_one_sided_limits():
    loaded = config()
    assert spec.judge(100.0, spec.row_named(loaded, "ref_startup")) == "met"
    assert spec.judge(100.1, spec.row_named(loaded, "ref_startup")) == "missed"
    assert spec.judge(44.9, spec.row_named(loaded, "ref_loop_pm")) == "missed"
    assert spec.judge(1e6, spec.row_named(loaded, "ref_loop_pm")) == "met"


@pytest.mark.parametrize("value", [None, float("nan"), float("inf"), True, "1.2"])
def test_judge_refuses_what_is_no_figure(value):
    with pytest.raises(spec.SpecError, match="no figure"):
        spec.judge(value, spec.row_named(config(), "supply_low_trip"))


def test_row_without_limits_is_refused():
    with pytest.raises(spec.SpecError, match="neither min nor max"):
        spec.Row.from_table({"name": "open", "figure": "iq.iq_na"})


def test_values_csv_read():
    entries = spec.read_values(CASES / "values_good.csv")
    assert [entry["value"] for entry in entries] == [68.109, 0.0, 1.4407, 1.4409]
    assert entries[0]["corner"] == "ss_0c_1v55"
    assert entries[0]["params"] == {"tramp": 1e-5}
    assert entries[2]["params"] == {}


def test_values_csv_with_no_entries():
    assert spec.read_values(CASES / "values_empty.csv") == []


@pytest.mark.parametrize("name, message", [
    ("values_missing.csv", "cannot read"),
    ("values_garbled.csv", "no number"),
    ("values_short_row.csv", "fields"),
    ("values_nan.csv", "not finite"),
    ("values_no_header.csv", "header"),
])
def test_bad_values_csv_fails(name, message):
    with pytest.raises(spec.SpecError, match=message):
        spec.read_values(CASES / name)


def test_where_parsed():
    assert spec.parse_where("tt temp=70.0 tramp=1e-05") == ("tt", {"temp": 70.0, "tramp": 1e-5})


def test_where_with_a_sample_parsed():
    assert spec.parse_where("ss_cold temp=70 sample 7") == ("ss_cold", {"temp": 70.0, "sample": 7.0})
    assert spec.parse_where("sf_0c_1v98 sample 1") == ("sf_0c_1v98", {"sample": 1.0})
    for garbled in ("tt sample", "tt sample one"):
        with pytest.raises(spec.SpecError):
            spec.parse_where(garbled)
    with pytest.raises(spec.SpecError):
        spec.parse_where("tramp=1e-05")
    with pytest.raises(spec.SpecError):
        spec.parse_where("tt tramp=fast")


def test_printed_values_in_order():
    text = "\n".join(["vref_settled_v      =  3.006629e-01 from=  2.0e-03 to=  2.01e-03",
                      "i1_na = 1.5216490000e+01", "code = 14", "code = 15", "trip_v = ", "Note: x = y"])
    found = spec.printed_values(text)
    assert found == {"vref_settled_v": [0.3006629], "i1_na": [15.21649], "code": [14.0, 15.0]}


def test_rows_of_the_ramp_run_at_10_us():
    expected = spec.expected_points(config(), "ramp", {"tramp": 1e-5})
    assert [(row.name, point, count) for row, point, count in expected] == [("ramp_10us_release", {"tramp": 1e-5}, 1)]


def test_a_ramp_no_row_names_falls_to_every_row_of_the_figure():
    expected = spec.expected_points(config(), "startup", {"tramp": 0.1})
    assert [(row.name, point) for row, point, _ in expected] == [("ref_startup", {"tramp": 0.1})]


def test_rows_sweep_what_the_run_leaves_open():
    expected = spec.expected_points(config(), "startup", {})
    assert [point for _, point, _ in expected] == [{"tramp": 1e-5}, {"tramp": 1e-2}]


def test_two_values_per_run_for_the_trip():
    expected = spec.expected_points(config(), "trip", {}, per_run=2)
    assert [(row.name, count) for row, _, count in expected] == [("supply_low_trip", 2)]
    assert spec.expected_points(config(), "noise", {}) == []
