from pathlib import Path

import numpy as np
import pytest

from sentil.session import SimulationError
from sentil.waveform import crossing, read_wrdata, released_at, reset_edges

CASES = Path(__file__).parent / "cases"
SIGNALS = ["v(vdd)", "v(rst_n)"]


def slow_edges_record():
    """Supply steps up, then falls at 0.1 V/ms; rst_n climbs and drops over 1 ms each.

    rst_n passes 70% of the supply 0.7 ms into its rise (supply 1.8 V) and
    30% of the supply 0.7 ms into its fall, which starts at 2 ms with the
    supply at 1.7 V, so it asserts with the supply at 1.63 V.
    """
    time = np.linspace(0, 4e-3, 40001)
    supply = np.where(time < 2e-3, 1.8, 1.8 - 100.0 * (time - 1e-3))
    supply = np.where(time < 1e-3, 1.8, supply)
    rising = np.clip(time / 1e-3, 0, 1)
    falling = np.clip(1 - (time - 2e-3) / 1e-3, 0, 1)
    reset = supply * np.where(time < 2e-3, rising, falling)
    return time, supply, reset


def test_falling_crossing_has_the_known_supply():
    time, supply, reset = slow_edges_record()
    level, moment = crossing(time, supply, reset, "fall")
    assert moment == pytest.approx(2.7e-3, abs=1e-7)
    assert level == pytest.approx(1.8 - 0.1 * 1.7, abs=1e-5)


def test_rising_crossing_has_the_known_time():
    time, supply, reset = slow_edges_record()
    level, moment = crossing(time, supply, reset, "rise")
    assert moment == pytest.approx(0.7e-3, abs=1e-7)
    assert level == pytest.approx(1.8, abs=1e-9)


def test_crossing_after_a_time_skips_earlier_edges():
    time, supply, reset = slow_edges_record()
    with pytest.raises(SimulationError, match="no rise"):
        crossing(time, supply, reset, "rise", after=1e-3)


def test_unknown_edge_is_refused():
    time, supply, reset = slow_edges_record()
    with pytest.raises(ValueError):
        crossing(time, supply, reset, "both")


def test_released_at():
    time, supply, reset = slow_edges_record()
    assert released_at(time, supply, reset, 1.5e-3)
    assert not released_at(time, supply, reset, 0.5e-3)


def test_edges_use_both_levels():
    time, supply, reset = slow_edges_record()
    edges = reset_edges(time, supply, reset)
    assert [kind for _, kind in edges] == ["rise", "fall"]
    assert edges[0][0] == pytest.approx(0.7e-3, abs=2e-7)
    assert edges[1][0] == pytest.approx(2.7e-3, abs=2e-7)


def test_wobble_between_levels_is_no_edge():
    time = np.linspace(0, 1e-3, 1001)
    supply = np.full_like(time, 1.8)
    reset = 1.8 * (0.5 + 0.15 * np.sin(2e4 * np.pi * time))
    assert reset_edges(time, supply, reset) == []


def test_edges_hold_below_the_floor():
    time = np.linspace(0, 1e-3, 1001)
    supply = np.full_like(time, 0.5)
    reset = supply.copy()
    assert reset_edges(time, supply, reset) == []


def test_good_wrdata_reads():
    wave = read_wrdata(CASES / "wrdata_good.txt", SIGNALS, stop=3e-5)
    assert list(wave) == ["time"] + SIGNALS
    assert wave["v(rst_n)"][-1] == pytest.approx(1.8)


@pytest.mark.parametrize("name, message", [
    ("wrdata_missing.txt", "cannot read"),
    ("wrdata_empty.txt", "no waveform"),
    ("wrdata_garbled.txt", "garbled"),
    ("wrdata_short_row.txt", "unequal"),
    ("wrdata_columns.txt", "columns"),
    ("wrdata_no_header.txt", "columns"),
    ("wrdata_nan.txt", "non-finite"),
    ("wrdata_backward.txt", "backward"),
])
def test_bad_wrdata_raises(name, message):
    with pytest.raises(SimulationError, match=message):
        read_wrdata(CASES / name, SIGNALS)


def test_wrdata_ending_early_raises():
    with pytest.raises(SimulationError, match="before the run's end"):
        read_wrdata(CASES / "wrdata_good.txt", SIGNALS, stop=1e-3)
