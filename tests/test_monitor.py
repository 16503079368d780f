import numpy as np
import pytest

from sentil import monitor

FALL = 1.62
RISE = 1.67


def ideal_reset(time, supply, delay=15e-6):
    """rst_n of a part that follows the thresholds after a delay, as a 0 or VDD level."""
    reset = np.zeros_like(supply)
    released = False
    pending = None
    for index, (moment, level) in enumerate(zip(time, supply)):
        wanted = level > RISE if not released else level > FALL
        if wanted != released:
            pending = moment if pending is None else pending
            if moment - pending >= delay:
                released, pending = wanted, None
        else:
            pending = None
        reset[index] = level if released and level >= 0.7 else 0.0
    return reset


def sampled_plan():
    plan = monitor.brown_out_plan()
    times, levels = zip(*plan.corners)
    time = np.arange(0, plan.stop, 1e-6)
    supply = np.interp(time, times, levels)
    return plan, time, supply


def test_plan_has_three_brown_outs():
    plan = monitor.brown_out_plan()
    assert [level for _, level in plan.corners].count(1.4) == 2
    assert len(plan.rising) == 4
    assert [phase[2:] for phase in plan.phases] == [(0, 1), (1, 1), (1, 1), (1, 1)]
    assert plan.stop == pytest.approx(8.7e-3)


def test_good_part_has_no_errors():
    plan, time, supply = sampled_plan()
    errors, edges = monitor.count_errors(time, supply, ideal_reset(time, supply), plan, FALL, RISE)
    assert (errors, edges) == (0, 7)


def test_stuck_reset_counts_missing_releases():
    plan, time, supply = sampled_plan()
    errors, edges = monitor.count_errors(time, supply, np.zeros_like(supply), plan, FALL, RISE)
    assert edges == 0
    # four release stretches missed, plus 4 missing rises and 3 missing falls
    assert errors == 4 + 7


def test_late_assert_is_an_error():
    plan, time, supply = sampled_plan()
    reset = ideal_reset(time, supply, delay=45e-6)
    errors, _ = monitor.count_errors(time, supply, reset, plan, FALL, RISE)
    assert errors >= 3


def test_glitch_counts_two_edges():
    plan, time, supply = sampled_plan()
    reset = ideal_reset(time, supply)
    glitch = (time > 2.0e-3) & (time < 2.002e-3)
    reset[glitch] = 0.0
    errors, edges = monitor.count_errors(time, supply, reset, plan, FALL, RISE)
    assert edges == 9
    assert errors == 2 + 1


def test_thresholds_out_of_order_are_refused():
    plan, time, supply = sampled_plan()
    with pytest.raises(ValueError):
        monitor.count_errors(time, supply, supply, plan, RISE, FALL)
