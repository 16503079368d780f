import math

import pytest

from sentil.session import SimulationError
from sentil.trim import NOMINAL_STEP, TrimError, search


class Fake:
    """Threshold of a linear part, with an optional per-code table on top."""

    def __init__(self, at_zero, step=NOMINAL_STEP, table=None):
        self.at_zero = at_zero
        self.step = step
        self.table = table or {}
        self.asked = []

    def __call__(self, code):
        self.asked.append(code)
        if code in self.table:
            return self.table[code]
        return self.at_zero + self.step * code


def test_nominal_part_takes_code_15():
    # 1.628 V at 15 is 8 mV off, 1.6066 V at 16 is 13.4 mV off
    fake = Fake(1.949)
    result = search(fake)
    assert result.code == 15
    assert result.threshold == pytest.approx(1.949 + 15 * NOMINAL_STEP)
    assert result.in_range
    assert set(fake.asked) >= {15, 16}


def test_walks_up_in_code_when_steps_are_shallow():
    # 1.624 V at 23 is 4 mV off, 1.612 V at 24 is 8 mV off
    fake = Fake(1.90, step=-0.012)
    result = search(fake)
    assert fake.asked == [16, 20, 21, 22, 23, 24]
    assert result.code == 23


def test_walks_down_in_code_when_steps_are_steep():
    # 1.64 V at 22 is 20 mV off, 1.61 V at 23 is 10 mV off
    fake = Fake(2.30, step=-0.030)
    result = search(fake)
    assert fake.asked == [16, 25, 24, 23, 22]
    assert result.code == 23


@pytest.mark.parametrize("upper_error, lower_error, best", [(0.004, 0.011, 12), (0.011, 0.004, 13)])
def test_nearest_of_the_bracket_wins(upper_error, lower_error, best):
    table = {code: 1.62 + upper_error - 0.021 * (code - 12) for code in range(32)}
    table[13] = 1.62 - lower_error
    table.update({code: table[13] - 0.021 * (code - 13) for code in range(14, 32)})
    result = search(Fake(0, table=table))
    assert result.code == best
    assert result.threshold == pytest.approx(table[best])


def test_steps_are_positive_per_code():
    result = search(Fake(1.949))
    assert result.steps()
    assert all(step == pytest.approx(-NOMINAL_STEP) for step in result.steps())


def test_target_above_range_gives_code_0_out_of_range():
    result = search(Fake(1.50))
    assert result.code == 0
    assert not result.in_range


def test_target_below_range_gives_code_31_out_of_range():
    result = search(Fake(2.40))
    assert result.code == 31
    assert not result.in_range


def test_rising_threshold_is_refused():
    table = {code: 1.60 + 0.0214 * code for code in range(32)}
    with pytest.raises(TrimError, match="does not fall"):
        search(Fake(0, table=table))


def test_one_code_out_of_order_is_refused():
    fake = Fake(1.949)
    fake.table[15] = fake(16) + 0.001
    fake.asked.clear()
    with pytest.raises(TrimError):
        search(fake)


def test_implausible_step_is_refused():
    with pytest.raises(TrimError, match="times the nominal"):
        search(Fake(1.78, step=-0.002))


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, -1.6, "1.6"])
def test_nonsense_measurement_is_refused(bad):
    fake = Fake(1.949, table={16: bad})
    with pytest.raises(TrimError, match="gave"):
        search(fake)


def test_measurement_failure_propagates():
    def measure(code):
        raise SimulationError("rst_n has no fall crossing")

    with pytest.raises(SimulationError):
        search(measure)


def test_measurement_count_is_bounded():
    fake = Fake(1.80, step=-0.006)
    with pytest.raises(TrimError):
        search(fake, limit=4)
    assert len(fake.asked) <= 4
