import numpy as np
import pytest

from sentil import bench
from sentil.session import SimulationError


class FakePart:
    """Comparator part with ideal thresholds, on the supply corners a bench asks for."""

    def __init__(self, fall=lambda code: 1.949 - 0.0214 * code, hysteresis=0.05, release_after=150e-6):
        self.fall = fall
        self.hysteresis = hysteresis
        self.release_after = release_after
        self.labels = []

    def simulate(self, code, corners, stop, temperature, step, ripple=None, label="run"):
        self.labels.append(label)
        times, levels = zip(*corners)
        time = np.arange(0, stop + 0.5e-6, 1e-6)
        supply = np.interp(time, times, levels)
        fall = self.fall(code)
        reset = np.zeros_like(time)
        released = False
        for index, (moment, level) in enumerate(zip(time, supply)):
            if not released and moment >= self.release_after and level > fall + self.hysteresis:
                released = True
            elif released and level < fall:
                released = False
            reset[index] = level if released else 0.0
        return time, supply, reset


def test_meter_finds_the_falling_threshold():
    part = FakePart()
    meter = bench.ThresholdMeter(part, 27.0)
    assert meter.falling(16) == pytest.approx(1.949 - 0.0214 * 16, abs=1e-4)
    assert part.labels == ["coarse_16", "fall_16"]
    assert meter.falling(14) == pytest.approx(1.949 - 0.0214 * 14, abs=1e-4)
    assert part.labels[-1] == "fall_14"


def test_search_on_the_fake_part():
    result = bench.trim_search(FakePart())
    assert result.code == 15


def test_thresholds_at_another_temperature():
    part = FakePart(hysteresis=0.048)
    fall, rising = bench.thresholds_at(part, 15, 70.0, expected=1.63)
    assert fall == pytest.approx(1.628, abs=1e-4)
    assert rising - fall == pytest.approx(0.048, abs=2e-4)


def test_missed_window_falls_back_to_a_coarse_sweep():
    part = FakePart()
    meter = bench.ThresholdMeter(part, 27.0)
    fall, _ = meter.measure(16, expected=1.70, spread=0.01)
    assert fall == pytest.approx(1.949 - 0.0214 * 16, abs=1e-4)
    assert part.labels == ["fall_16", "coarse_16", "fall_16"]


def test_part_that_never_releases_is_refused():
    meter = bench.ThresholdMeter(FakePart(release_after=1.0), 27.0)
    with pytest.raises(SimulationError, match="not released"):
        meter.falling(16)


def test_part_without_a_falling_threshold_is_refused():
    meter = bench.ThresholdMeter(FakePart(fall=lambda code: 1.0), 27.0)
    with pytest.raises(SimulationError):
        meter.falling(16)


def test_part_without_hysteresis_is_refused():
    part = FakePart(hysteresis=-0.01)
    with pytest.raises(SimulationError):
        bench.thresholds_at(part, 15, 27.0, expected=1.628)


def test_environment_must_be_complete():
    with pytest.raises(SimulationError, match="SIGNOFF_DIR"):
        bench.Environment.from_environ({"SIGNOFF_HEADER": "h.sp", "SIGNOFF_NETLIST": "n.sp", "SIGNOFF_TEMP": "27"})
    with pytest.raises(SimulationError, match="not a number"):
        bench.Environment.from_environ({"SIGNOFF_HEADER": "h.sp", "SIGNOFF_NETLIST": "n.sp",
                                        "SIGNOFF_DIR": "run", "SIGNOFF_TEMP": "hot"})


def test_search_powers_up_above_a_high_start_threshold():
    # Rising threshold at code 16 of 1.85 V: a power-up to 1.8 V never releases it.
    part = FakePart(fall=lambda code: 1.80 + 0.0214 * (16 - code), hysteresis=0.05)
    with pytest.raises(SimulationError, match="not released"):
        bench.ThresholdMeter(part, 27.0).falling(16)
    result = bench.trim_search(part)
    assert part.labels[0] == "coarse_16"
    assert result.code == 24
