import numpy as np

from .session import SimulationError

ASSERT_FRACTION = 0.3
RELEASE_FRACTION = 0.7

# Below this supply no reset state is judged and no edge is counted
JUDGE_FLOOR = 0.7


def read_wrdata(path, names, stop=None):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error}") from error

    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 3:
        raise SimulationError(f"{path} holds no waveform")
    header = [name.lower() for name in rows[0]]
    wanted = ["time"] + [name.lower() for name in names]
    if header != wanted:
        raise SimulationError(f"{path} has columns {header}, expected {wanted}")
    if any(len(row) != len(wanted) for row in rows[1:]):
        raise SimulationError(f"{path} has rows of unequal length")
    try:
        data = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError as error:
        raise SimulationError(f"{path} holds a garbled row: {error}") from error
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds a non-finite value")
    # Steps shorter than the printed digits show up as repeated times
    if np.any(np.diff(data[:, 0]) < 0):
        raise SimulationError(f"{path} has a time step that goes backward")
    if stop is not None and data[-1, 0] < stop * (1 - 1e-6):
        raise SimulationError(f"{path} ends at {data[-1, 0]:g} s, before the run's end at {stop:g} s")
    return {name: data[:, index] for index, name in enumerate(["time"] + list(names))}


def crossing(time, supply, reset, edge, after=0.0):
    """Supply and time where rst_n first asserts ("fall") or releases ("rise") after a time."""
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    reset = np.asarray(reset, dtype=float)
    if edge == "fall":
        margin = reset - ASSERT_FRACTION * supply
        hits = np.nonzero((margin[:-1] >= 0) & (margin[1:] < 0) & (time[1:] > after))[0]
    elif edge == "rise":
        margin = reset - RELEASE_FRACTION * supply
        hits = np.nonzero((margin[:-1] <= 0) & (margin[1:] > 0) & (time[1:] > after))[0]
    else:
        raise ValueError(f"edge must be 'fall' or 'rise', not {edge!r}")
    if hits.size == 0:
        raise SimulationError(f"rst_n has no {edge} crossing after {after:g} s")

    index = hits[0]
    fraction = margin[index] / (margin[index] - margin[index + 1])
    at_time = time[index] + fraction * (time[index + 1] - time[index])
    at_supply = supply[index] + fraction * (supply[index + 1] - supply[index])
    return at_supply, at_time


def released_at(time, supply, reset, when):
    """True when rst_n is above 70% of the supply at a time."""
    level = np.interp(when, time, reset)
    return bool(level > RELEASE_FRACTION * np.interp(when, time, supply))


def reset_edges(time, supply, reset, floor=JUDGE_FLOOR):
    """Edges of rst_n between the 30% and 70% levels, as (time, "fall" or "rise").

    rst_n starts asserted, and its state holds while the supply is under the
    floor, where it means nothing.
    """
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    reset = np.asarray(reset, dtype=float)
    edges = []
    released = False
    for moment, level, output in zip(time, supply, reset):
        if level < floor:
            continue
        if not released and output > RELEASE_FRACTION * level:
            released = True
            edges.append((float(moment), "rise"))
        elif released and output < ASSERT_FRACTION * level:
            released = False
            edges.append((float(moment), "fall"))
    return edges

