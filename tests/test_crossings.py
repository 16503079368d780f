import importlib.util
import shutil
from pathlib import Path

import pytest

from sentil import spec

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

loader = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(loader)
loader.loader.exec_module(crossings)


def config():
    return spec.load_config("tests/cases/spec_config.toml", ROOT)


def job(bench, at=None, per_run=1, name="ss_0c_1v55"):
    crossing = next(item for item in crossings.crossings() if item.name == name)
    return crossings.Job(crossing, crossings.Bench(bench, f"benches/{bench}.sp", per_run=per_run), at or {})


def entry(row, value, where="ss_0c_1v55"):
    corner, params = spec.parse_where(where)
    return {"row": row, "where": where, "value": value, "corner": corner, "params": params}


def test_twenty_crossings_with_passives_against_transistors():
    found = crossings.crossings()
    assert len(found) == 20 == len({item.name for item in found})
    passives = {item.process: item.passives for item in found}
    assert passives == {"tt": "nominal", "sf": "nominal", "fs": "nominal", "ff": "high", "ss": "low"}
    assert "res" not in found[0].toml()
    ss = next(item for item in found if item.process == "ss")
    assert 'res = "low"' in ss.toml() and 'cap = "low"' in ss.toml()


def test_generated_config_adds_only_unknown_benches():
    benches = [crossings.Bench("trip", "benches/trip.sp"), crossings.Bench("dead_start", "benches/dead_start.sp")]
    text = crossings.config_text(crossings.crossings()[:1], {"trip"}, benches)
    assert 'include = "signoff/sentil.toml"' in text
    assert text.count("[[bench]]") == 1 and 'name = "dead_start"' in text
    assert text.count("[[corner]]") == 1


def test_one_job_per_swept_value():
    jobs = crossings.plan(crossings.crossings()[:2], [crossings.Bench("startup", "s", {"tramp": [1e-5, 1e-1]}),
                                                      crossings.Bench("iq", "i")])
    assert [item.label for item in jobs] == ["tt_0c_1v55.startup_tramp_1e-05", "tt_0c_1v55.startup_tramp_0.1",
                                             "tt_0c_1v98.startup_tramp_1e-05", "tt_0c_1v98.startup_tramp_0.1",
                                             "tt_0c_1v55.iq", "tt_0c_1v98.iq"]


def test_figures_judged_and_rows_of_other_ramps_dropped():
    entries = [entry("ramp_10us_release", 150.0, "ss_0c_1v55 tramp=1e-05"),
               entry("ramp_10ms_release", 150.0, "ss_0c_1v55 tramp=1e-05")]
    lines = crossings.judge_job(job("ramp", {"tramp": 1e-5}), config(), entries, None, 0)
    assert [(line.figure, line.verdict) for line in lines] == [("ramp_10us_release tramp=1e-05: 150 us", "met")]


def test_a_missed_limit_fails():
    lines = crossings.judge_job(job("loop"), config(), [entry("ref_loop_pm", 40.0)], None, 1)
    assert [line.verdict for line in lines] == ["missed"]
    assert lines[0].failed


def test_a_run_with_no_figure_fails_with_its_reason():
    reasons = {None: "iq: rst_n not released or VREF outside 10% of 0.30 V, no figure"}
    lines = crossings.judge_job(job("iq"), config(), [], None, 1, reasons)
    assert [line.figure for line in lines] == ["iq_typ", "iq_fast_hot"]
    assert all(line.failed and line.verdict.startswith("no figure: iq: rst_n") for line in lines)


def test_a_missing_second_trip_fails():
    printed = {"trip_v": [1.2]}
    lines = crossings.judge_job(job("trip", per_run=2), config(), [entry("supply_low_trip", 1.2)], None, 0, {}, printed)
    assert [line.verdict for line in lines] == ["met", "no figure: 1 of 2 values printed"]


def test_the_same_trip_at_both_codes_counts_twice():
    printed = {"trip_v": [1.11051, 1.11051]}
    lines = crossings.judge_job(job("trip", per_run=2), config(), [entry("supply_low_trip", 1.11051)], None, 0, {},
                                printed)
    assert [(line.figure, line.verdict) for line in lines] == [("supply_low_trip: 1.1105 V", "met")] * 2


def test_a_second_trip_unlike_the_first_does_not_count():
    printed = {"trip_v": [1.11051, 0.2]}
    lines = crossings.judge_job(job("trip", per_run=2), config(), [entry("supply_low_trip", 1.11051)], None, 0, {},
                                printed)
    assert [line.verdict for line in lines] == ["met", "no figure: 1 of 2 values printed"]


def test_a_stretch_miss_is_shown_but_does_not_fail():
    entries = [entry("iq_typ", 400.0), entry("iq_fast_hot", 1600.0)]
    lines = crossings.judge_job(job("iq"), config(), entries, None, 0)
    assert [line.verdict for line in lines] == ["met", "missed (stretch)"]
    assert not any(line.failed for line in lines)


def test_signoff_failing_a_run_we_read_as_met_is_undecided():
    lines = crossings.judge_job(job("loop"), config(), [entry("ref_loop_pm", 60.0)], None, 1)
    assert [line.verdict for line in lines][0] == "met"
    assert lines[-1].failed and "ended with code 1" in lines[-1].verdict


def test_an_unreadable_values_file_fails_every_row():
    lines = crossings.judge_job(job("iq"), config(), [], "cannot read values.csv", 2)
    assert len(lines) == 2 and all(line.failed for line in lines)


def test_a_bench_with_no_row_fails():
    lines = crossings.judge_job(job("noise"), config(), [], None, 0)
    assert len(lines) == 1 and lines[0].failed and "no row" in lines[0].verdict


def test_reasons_from_signoff_and_from_the_bench():
    log = ("row iq_typ, not measured: 1 of 1 runs gave no value: at ss_0c_1v55, no line 'iq_na = number' "
           "was printed (only: reset_level); see build/x/run.log\n"
           "row ref_startup, not measured: 1 of 1 runs gave no value: at ss_0c_1v55 tramp=0.1, ngspice: "
           "measure settle_time when(WHEN) : no such vector as 'band'; see build/y/run.log\n")
    reasons = crossings.missing_reasons(log, [])
    assert reasons["iq_typ"] == "no line 'iq_na = number' was printed"
    assert reasons["ref_startup"].startswith("ngspice: measure settle_time")

    # the bench's own word stands in for signoff's missing line, not for an ngspice error
    reasons = crossings.missing_reasons(log, ["echo\niq: rst_n not released, no figure\n"])
    assert "iq_typ" not in reasons and reasons["ref_startup"].startswith("ngspice")
    assert reasons[None] == "iq: rst_n not released, no figure"


def test_simple_table_never_leaves_the_first_cell_empty():
    table = crossings.simple_table(["Crossing", "Verdict"], [["", "met"], ["tt_0c_1v55", ""]])
    assert table[3].startswith("none") and table[4].endswith("none")
    assert table[0] == table[2] == table[-2]


def test_a_missing_bench_file_fails_plainly(monkeypatch, capsys):
    monkeypatch.setattr(crossings, "BENCHES", (crossings.Bench("gone", "benches/gone.sp"),))
    work = "build/tests/crossings_missing"
    try:
        assert crossings.main(["--only", "tt_0c_1v55", "--work", work]) == 1
        table = (ROOT / work / "crossings.rst").read_text()
    finally:
        shutil.rmtree(ROOT / "build" / "tests", ignore_errors=True)
    assert "benches/gone.sp is missing" in capsys.readouterr().err
    assert "no figure: benches/gone.sp is missing" in table
