from dataclasses import dataclass

import numpy as np

from .waveform import ASSERT_FRACTION, JUDGE_FLOOR, RELEASE_FRACTION, reset_edges

TOP = 1.8
BOTTOMS = (1.4, 1.0, 0.5)
SLOPE = 1e3
BOTTOM_DWELL = 100e-6
TOP_DWELL = 400e-6

# Allowed time to assert below the falling threshold and to release above the rising one
ASSERT_ALLOWANCE = 30e-6
RELEASE_ALLOWANCE = 200e-6


@dataclass
class Plan:
    corners: list
    rising: list
    phases: list

    @property
    def stop(self):
        return self.corners[-1][0]


def brown_out_plan(top=TOP, bottoms=BOTTOMS, slope=SLOPE):
    """Cold power-up, then one brown-out to each bottom with recovery.

    rising holds the (start, end) times of every upward ramp. phases holds
    (start, end, falls, rises): the rst_n edges expected in each stretch.
    """
    time = top / slope
    corners = [(0.0, 0.0), (time, top)]
    rising = [(0.0, time)]
    time += TOP_DWELL
    corners.append((time, top))
    phases = []
    phase_start = 0.0
    expected = (0, 1)

    for bottom in bottoms:
        phases.append((phase_start, time) + expected)
        phase_start = time
        expected = (1, 1)

        time += (top - bottom) / slope
        corners.append((time, bottom))
        time += BOTTOM_DWELL
        corners.append((time, bottom))
        ramp_start = time
        time += (top - bottom) / slope
        corners.append((time, top))
        rising.append((ramp_start, time))
        time += TOP_DWELL
        corners.append((time, top))

    phases.append((phase_start, time) + expected)
    return Plan(corners=corners, rising=rising, phases=phases)


def runs_of(mask):
    """Number of separate stretches where mask is true."""
    mask = np.asarray(mask, dtype=bool)
    if mask.size == 0:
        return 0
    return int(mask[0]) + int(np.count_nonzero(mask[1:] & ~mask[:-1]))


def required_states(time, supply, plan, fall_threshold, rise_threshold, floor=JUDGE_FLOOR):
    """Masks of samples where rst_n must be asserted and where it must be released."""
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    must_assert = np.zeros(time.size, dtype=bool)
    must_release = np.zeros(time.size, dtype=bool)

    below_since = None
    above_since = None
    for index, (moment, level) in enumerate(zip(time, supply)):
        if level < fall_threshold:
            below_since = moment if below_since is None else below_since
        else:
            below_since = None
        if level > rise_threshold:
            above_since = moment if above_since is None else above_since
        else:
            above_since = None

        if level < floor:
            continue
        if below_since is not None and moment - below_since > ASSERT_ALLOWANCE:
            must_assert[index] = True
        if level < rise_threshold and any(start <= moment <= end for start, end in plan.rising):
            must_assert[index] = True
        if above_since is not None and moment - above_since > RELEASE_ALLOWANCE:
            must_release[index] = True
    return must_assert, must_release


def count_errors(time, supply, reset, plan, fall_threshold, rise_threshold, floor=JUDGE_FLOOR):
    """Wrong-state stretches plus missing or extra rst_n edges, and the edges seen."""
    if not fall_threshold < rise_threshold:
        raise ValueError(f"rising threshold {rise_threshold} must lie above the falling one {fall_threshold}")
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    reset = np.asarray(reset, dtype=float)

    must_assert, must_release = required_states(time, supply, plan, fall_threshold, rise_threshold, floor)
    wrong = (must_assert & (reset >= ASSERT_FRACTION * supply)) | (must_release & (reset <= RELEASE_FRACTION * supply))
    errors = runs_of(wrong)

    edges = reset_edges(time, supply, reset, floor)
    placed = 0
    for start, end, falls, rises in plan.phases:
        inside = [kind for moment, kind in edges if start <= moment < end]
        placed += len(inside)
        errors += abs(inside.count("fall") - falls) + abs(inside.count("rise") - rises)
    errors += len(edges) - placed
    return errors, len(edges)
