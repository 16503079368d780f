import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

loader = importlib.util.spec_from_file_location("iq_supply", ROOT / "benches" / "iq_supply.py")
iq_supply = importlib.util.module_from_spec(loader)
loader.loader.exec_module(iq_supply)

SOURCE = (ROOT / "benches" / "iq.sp").read_text()
RUN_LOG = (CASES / "iq_supply_run.log").read_text()


def values(**changes):
    found = {"supply_v": 1.8, "vref_v": 0.30, "cmp_v": 1.8, "supply_ok_v": 1.8, "bias_ok_v": 1.8,
             "reset_low_v": 1.8, "reset_high_v": 1.8, "iq_na": 261.1, "core_na": 95.2, "divider_na": 123.8,
             "comparator_na": 39.0, "driver_na": 3.1, "early_na": 261.1, "late_na": 261.1}
    found.update(changes)
    return found


def test_levels_span_the_supply_with_the_threshold():
    levels = iq_supply.LEVELS
    assert len(levels) == 16 == len(set(levels))
    assert list(levels) == sorted(levels)
    assert levels[0] == 0.6 and levels[-1] == 1.98
    assert {1.62, 1.8} <= set(levels)


@pytest.mark.parametrize("text, value", [("2m", 2e-3), ("10u", 1e-5), ("1meg", 1e6), ("3", 3.0), ("0.5ms", 5e-4)])
def test_spice_numbers(text, value):
    assert iq_supply.spice_number(text) == pytest.approx(value)


def test_a_word_is_no_spice_number():
    with pytest.raises(iq_supply.RunError):
        iq_supply.spice_number("soon")


def test_timing_and_code_come_from_the_iq_deck():
    source = iq_supply.read_source(SOURCE)
    timing = source.timing
    assert (timing.step, timing.stop, timing.ramp, timing.start, timing.end) == pytest.approx((1e-6, 3e-3, 1e-5,
                                                                                              2e-3, 3e-3))
    assert source.code == 16
    assert not any(line.strip().lower() in (".control", ".endc", ".end") for line in source.netlist)


def test_a_deck_without_a_block_ammeter_is_refused():
    with pytest.raises(iq_supply.RunError, match="vcomparator"):
        iq_supply.read_source(SOURCE.replace("vcomparator vdd vdd_comparator 0\n", ""))


def test_a_deck_with_two_windows_is_refused():
    text = SOURCE.replace("meas tran vref_v avg v(vref) from=2m to=3m", "meas tran vref_v avg v(vref) from=1m to=3m")
    with pytest.raises(iq_supply.RunError, match="2 windows"):
        iq_supply.read_source(text)


def test_a_floating_trim_pin_is_refused():
    with pytest.raises(iq_supply.RunError, match="trim2"):
        iq_supply.read_source(SOURCE.replace("rtrim2 trim2 vss 1k", "rtrim2 trim2 nowhere 1k"))


def test_generated_deck_prints_every_figure_without_a_release_test():
    text = iq_supply.deck_text(iq_supply.read_source(SOURCE))
    assert "if released" not in text and "tran 1e-06 0.003 uic" in text
    assert "meas tran early_current avg i(vsupply) from=0.002 to=0.0025" in text
    printed = [line.split()[2] for line in text.splitlines() if line.startswith("meas tran ")]
    printed += text.split("\nprint ", 1)[1].split("\n", 1)[0].split()
    assert set(iq_supply.FIGURES) <= set(printed)
    assert text.rstrip().endswith(".end")


def test_generated_config_adds_one_bench():
    text = iq_supply.config_text("build/iq_supply/iq_supply.sp")
    assert 'include = "signoff/sentil.toml"' in text
    assert text.count("[[bench]]") == 1 and 'deck = "build/iq_supply/iq_supply.sp"' in text


def test_run_log_read():
    found = iq_supply.read_run(RUN_LOG, 1.4, 0)
    assert found["iq_na"] == pytest.approx(188.2618)
    assert found["divider_na"] == pytest.approx(81.53853)
    assert iq_supply.supply_state(found) == "supply low"
    assert iq_supply.reset_state(found) == "held"


def test_run_log_at_another_temperature_fails():
    with pytest.raises(iq_supply.RunError, match="wanted 70 C"):
        iq_supply.read_run(RUN_LOG, 1.4, 70)


def test_run_log_at_another_supply_fails():
    with pytest.raises(iq_supply.RunError, match="wanted 1.5 V"):
        iq_supply.read_run(RUN_LOG, 1.5, 0)


def test_run_log_missing_a_figure_fails():
    text = "\n".join(line for line in RUN_LOG.splitlines() if not line.startswith("driver_na"))
    with pytest.raises(iq_supply.RunError, match="driver_na"):
        iq_supply.read_run(text, 1.4, 0)


def test_run_log_with_a_garbled_figure_fails():
    with pytest.raises(iq_supply.RunError, match="late_na"):
        iq_supply.read_run(RUN_LOG.replace("late_na = 1.8826170000e+02", "late_na = ?#"), 1.4, 0)


def test_unsettled_current_fails():
    with pytest.raises(iq_supply.RunError, match="not settled"):
        iq_supply.read_run(RUN_LOG.replace("late_na = 1.8826170000e+02", "late_na = 1.9200000000e+02"), 1.4, 0)


@pytest.mark.parametrize("changes, state", [
    ({"bias_ok_v": 0.0, "supply_ok_v": 0.0}, "core off"),
    ({"supply_ok_v": 0.0, "cmp_v": 0.0}, "supply low"),
    ({"cmp_v": 0.0}, "below threshold"),
    ({}, "above threshold"),
])
def test_supply_state_follows_the_driver_order(changes, state):
    assert iq_supply.supply_state(values(**changes)) == state


@pytest.mark.parametrize("low, high, state", [(1.8, 1.8, "released"), (0.0, 0.1, "held"), (0.0, 1.8, "toggling"),
                                              (0.8, 0.9, "undecided")])
def test_reset_state(low, high, state):
    assert iq_supply.reset_state(values(reset_low_v=low, reset_high_v=high)) == state


def test_netlists_named_by_signoff():
    extracted = "Not a sign-off. Schematic of sentil_refres, sentil_divider, sky130_fd_sc_hd__buf_2; runs in x/spec\n"
    schematic = ("Not a sign-off. Schematic of sentil_core, sentil_refres, sentil_divider and 1 more; "
                 "runs in x/spec\n")
    iq_supply.check_netlists(extracted, schematic=False)
    iq_supply.check_netlists(schematic, schematic=True)
    with pytest.raises(iq_supply.RunError, match="extraction"):
        iq_supply.check_netlists(extracted, schematic=True)
    with pytest.raises(iq_supply.RunError, match="did not say"):
        iq_supply.check_netlists("iq_supply tt vdd=1.8: iq_na=261.1\n", schematic=False)


def test_cut_list_without_the_core_is_undecided():
    text = "Not a sign-off. Schematic of sentil_refres, sentil_divider and 4 more; runs in x/spec\n"
    with pytest.raises(iq_supply.RunError, match="cut short"):
        iq_supply.check_netlists(text, schematic=False)


def test_table_rows_and_a_failed_run():
    points = [iq_supply.Point("tt", 1.8, values()),
              iq_supply.Point("tt", 0.6, error="signoff sim ended with code 1, see build/iq_supply/logs/tt_0v60.log")]
    rows = iq_supply.table_rows(points)
    assert rows[0] == ["1.80", "261.1", "95.2", "123.8", "39.0", "3.1", "0.300", "above threshold", "released"]
    assert rows[1][0] == "0.60" and set(rows[1][1:]) == {"no figure"}
    assert all(len(row) == len(iq_supply.HEADER) for row in rows)


def test_first_levels_of_each_sense():
    points = [iq_supply.Point("tt", 0.6, values(bias_ok_v=0.0, reset_low_v=0.0, reset_high_v=0.0)),
              iq_supply.Point("tt", 1.0, values(supply_ok_v=0.0, reset_low_v=0.0, reset_high_v=0.0)),
              iq_supply.Point("tt", 1.3, values(cmp_v=0.0, reset_low_v=0.0, reset_high_v=0.0)),
              iq_supply.Point("tt", 1.5, error="no figure"),
              iq_supply.Point("tt", 1.7, values())]
    assert iq_supply.first_levels(points) == [1.0, 1.3, 1.7, 1.7]
    assert iq_supply.first_levels(points[:1]) == [None, None, None, None]


def test_table_and_plot_written(tmp_path):
    source = iq_supply.read_source(SOURCE)
    corners = {"tt": {"process": "tt", "temp": 27}, "ff_hot": {"process": "ff", "temp": 70, "res": "low"}}
    points = [iq_supply.Point("tt", 1.8, values()), iq_supply.Point("ff_hot", 1.8, values(vref_v=0.2)),
              iq_supply.Point("ff_hot", 1.9, error="signoff sim ended with code 1")]
    table, plot = tmp_path / "iq_supply.rst", tmp_path / "iq_supply.png"
    iq_supply.write_table(table, plot, points, corners, source, "2026-12-23", 1.0, 3, "python3 benches/iq_supply.py",
                          False, 500.0, 1.8)
    iq_supply.write_plot(plot, points, 500.0, 1.8, "test", "Generated by a test")
    text = table.read_text()
    assert text.startswith(".. Generated by make iq-supply (python3 benches/iq_supply.py)")
    assert "Run by ``python3 benches/iq_supply.py`` on 2026-12-23" in text
    assert "ff_hot at 1.90 V: signoff sim ended with code 1" in text
    assert "ff_hot 1.80 V (0.200 V)" in " ".join(text.split())
    assert "ss_cold" not in text
    assert plot.stat().st_size > 0
