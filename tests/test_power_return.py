import numpy as np
import pytest

from sentil import power_return

RISING = 1.67


def sampled(run, spacing=0.1e-6):
    times, levels = zip(*run.corners)
    time = np.arange(0, run.stop + spacing / 2, spacing)
    return time, np.interp(time, times, levels)


def reset_released_at(time, supply, moments):
    """rst_n at VDD from each release moment until the next loss starts, 0 V otherwise."""
    reset = np.zeros_like(supply)
    for start, end in moments:
        reset[(time >= start) & (time < end)] = supply[(time >= start) & (time < end)]
    return reset


def crossing_time(loss):
    return loss.back + power_return.RETURN_RAMP * RISING / power_return.TOP


def test_plan_chains_four_losses_in_each_of_two_runs():
    runs = power_return.loss_runs()
    assert [run.losses[0].fall for run in runs] == [1e-6, 10e-6]
    for run in runs:
        assert len(run.corners) == 19
        assert [loss.off for loss in run.losses] == [1e-6, 20e-6, 100e-6, 300e-6]
        times = [moment for moment, _ in run.corners]
        assert all(later > earlier for earlier, later in zip(times, times[1:]))
        for loss in run.losses:
            assert np.interp(loss.back, times, [level for _, level in run.corners]) == 0.0
    assert runs[0].losses[1].start == pytest.approx(runs[0].losses[0].end)
    assert runs[0].stop == pytest.approx(420e-6 + 4 * 411e-6 + 421e-6)


def test_release_after_the_threshold_has_the_known_delay():
    run = power_return.loss_runs()[0]
    time, supply = sampled(run)
    loss = run.losses[1]
    release = crossing_time(loss) + 100e-6
    reset = reset_released_at(time, supply, [(0.0, loss.start), (release, run.stop)])
    judged = power_return.judge_return(time, supply, reset, loss, RISING)
    assert judged.held_pct == 0.0
    assert judged.release_us == pytest.approx(100.0, abs=0.2)
    assert judged.problem == ""


def test_reset_following_the_supply_back_is_held_at_full_scale():
    run = power_return.loss_runs()[1]
    time, supply = sampled(run)
    loss = run.losses[0]
    reset = reset_released_at(time, supply, [(0.0, run.stop)])
    judged = power_return.judge_return(time, supply, reset, loss, RISING)
    assert judged.held_pct == pytest.approx(100.0)
    assert judged.release_us is None
    assert "before the rising threshold" in judged.problem


def test_partial_level_gives_its_share_of_the_supply():
    run = power_return.loss_runs()[0]
    time, supply = sampled(run)
    loss = run.losses[2]
    release = crossing_time(loss) + 40e-6
    reset = reset_released_at(time, supply, [(0.0, loss.start), (release, run.stop)])
    coming_back = (time >= loss.back) & (time < release)
    reset[coming_back] = 0.2 * supply[coming_back]
    judged = power_return.judge_return(time, supply, reset, loss, RISING)
    assert judged.held_pct == pytest.approx(20.0)
    assert judged.release_us == pytest.approx(40.0, abs=0.2)


def test_a_second_release_edge_voids_the_release():
    run = power_return.loss_runs()[0]
    time, supply = sampled(run)
    loss = run.losses[3]
    early = loss.back + 5e-6
    release = crossing_time(loss) + 60e-6
    reset = reset_released_at(time, supply, [(0.0, loss.start), (early, early + 1e-6), (release, run.stop)])
    judged = power_return.judge_return(time, supply, reset, loss, RISING)
    assert judged.held_pct == pytest.approx(100.0)
    assert judged.release_us is None
    assert "3 rst_n edges" in judged.problem


def test_reset_still_asserted_at_the_end_gives_no_release():
    run = power_return.loss_runs()[0]
    time, supply = sampled(run)
    loss = run.losses[0]
    reset = reset_released_at(time, supply, [(0.0, loss.start)])
    judged = power_return.judge_return(time, supply, reset, loss, RISING)
    assert judged.held_pct == 0.0
    assert judged.release_us is None


def test_release_that_asserts_again_before_the_end_gives_no_release():
    run = power_return.loss_runs()[0]
    time, supply = sampled(run)
    loss = run.losses[0]
    release = crossing_time(loss) + 20e-6
    reset = reset_released_at(time, supply, [(0.0, loss.start), (release, loss.end - 50e-6)])
    judged = power_return.judge_return(time, supply, reset, loss, RISING)
    assert judged.release_us is None


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_takes_the_highest_level_and_longest_release_in_either_order(order):
    results = [power_return.Return(12.5, 150.0), power_return.Return(3.0, 180.0)]
    judged = power_return.worst([results[index] for index in order])
    assert judged.held_pct == 12.5
    assert judged.release_us == 180.0


def test_worst_has_no_release_when_one_return_has_none():
    judged = power_return.worst([power_return.Return(1.0, 90.0), power_return.Return(2.0, None, "stuck")])
    assert judged.release_us is None
    assert judged.problem == "stuck"


def test_no_returns_cannot_be_judged():
    with pytest.raises(ValueError):
        power_return.worst([])


def test_record_that_ends_early_is_refused():
    run = power_return.loss_runs()[0]
    time, supply = sampled(run)
    loss = run.losses[3]
    short = time < loss.back + 50e-6
    with pytest.raises(ValueError):
        power_return.judge_return(time[short], supply[short], supply[short], loss, RISING)


def test_supply_that_never_reaches_the_threshold_is_refused():
    run = power_return.loss_runs()[0]
    time, supply = sampled(run)
    with pytest.raises(ValueError):
        power_return.judge_return(time, supply, supply, run.losses[0], 1.85)


def test_dips_chain_twelve_stops_in_each_of_two_runs():
    runs = power_return.dip_runs()
    assert [run.losses[0].fall for run in runs] == [1e-6, 10e-6]
    for run in runs:
        assert len(run.corners) == 3 + 12 * 4
        assert [(loss.level, loss.off) for loss in run.losses[:4]] == [(0.3, 1e-6), (0.3, 20e-6), (0.3, 70e-6),
                                                                        (0.4, 1e-6)]
        times = [moment for moment, _ in run.corners]
        levels = [level for _, level in run.corners]
        assert all(later > earlier for earlier, later in zip(times, times[1:]))
        for loss in run.losses:
            assert np.interp(loss.back, times, levels) == pytest.approx(loss.level)
            assert np.interp(loss.back + loss.rise, times, levels) == pytest.approx(power_return.TOP)
            assert (power_return.TOP - loss.level) / loss.rise == pytest.approx(0.18e6)
            assert loss.end - loss.back - loss.rise == pytest.approx(250e-6)


def test_a_dip_judges_only_its_own_return():
    run = power_return.dip_runs()[0]
    time, supply = sampled(run)
    loss = run.losses[5]
    crossed = loss.back + loss.rise * (RISING - loss.level) / (power_return.TOP - loss.level)
    release = crossed + 60e-6
    reset = reset_released_at(time, supply, [(0.0, loss.start), (release, run.stop)])
    judged = power_return.judge_return(time, supply, reset, loss, RISING)
    assert judged.held_pct == 0.0
    assert judged.release_us == pytest.approx(60.0, abs=0.2)
