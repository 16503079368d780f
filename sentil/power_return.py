from dataclasses import dataclass

import numpy as np

from .waveform import JUDGE_FLOOR, RELEASE_FRACTION, reset_edges

TOP = 1.8
POWER_UP = 20e-6
RELEASED_BY = 420e-6
FALLS = (1e-6, 10e-6)
OFF_TIMES = (1e-6, 20e-6, 100e-6, 300e-6)
RETURN_RAMP = 10e-6

# Fast falls that stop above 0 V, where a core rail's load stops drawing current
DIP_LEVELS = (0.3, 0.4, 0.5, 0.6)
DIP_STAYS = (1e-6, 20e-6, 70e-6)

# Time at the top after each return: the 200 us allowed for release, and as long again to see
# that rst_n stays released. The dips are twelve to a run, so they keep only 50 us to see it.
HOLD = 400e-6
DIP_HOLD = 250e-6


@dataclass
class Loss:
    fall: float
    off: float
    start: float
    level: float = 0.0
    rise: float = RETURN_RAMP
    hold: float = HOLD

    @property
    def back(self):
        """The supply starts to come back from its level."""
        return self.start + self.fall + self.off

    @property
    def end(self):
        return self.back + self.rise + self.hold


@dataclass
class Run:
    corners: list
    losses: list

    @property
    def stop(self):
        return self.corners[-1][0]


def chained_runs(top, falls, stops, hold):
    """One run for each fall time: power-up and release, then a loss for each (level, off) stop.

    Each loss takes the supply from top to its level in the fall time, leaves
    it there for its off time, brings it back at the slope of a RETURN_RAMP
    from 0 V to TOP, and holds it at top for hold.
    """
    runs = []
    for fall in falls:
        corners = [(0.0, 0.0), (POWER_UP, top), (RELEASED_BY, top)]
        losses = []
        time = RELEASED_BY
        for level, off in stops:
            rise = RETURN_RAMP * (top - level) / TOP
            loss = Loss(fall=fall, off=off, start=time, level=level, rise=rise, hold=hold)
            corners += [(loss.start + fall, level), (loss.back, level), (loss.back + rise, top),
                        (loss.end, top)]
            losses.append(loss)
            time = loss.end
        runs.append(Run(corners=corners, losses=losses))
    return runs


def loss_runs(top=TOP, falls=FALLS, off_times=OFF_TIMES):
    """The supply removed to 0 V for each off time, one run for each fall time."""
    return chained_runs(top, falls, [(0.0, off) for off in off_times], HOLD)


def dip_runs(top=TOP, falls=FALLS, levels=DIP_LEVELS, stays=DIP_STAYS):
    """The supply dropped to each level for each stay, one run for each fall time."""
    return chained_runs(top, falls, [(level, stay) for level in levels for stay in stays], DIP_HOLD)


@dataclass
class Return:
    held_pct: float
    release_us: float | None
    problem: str = ""


def judge_return(time, supply, reset, loss, rising, floor=JUDGE_FLOOR):
    """Highest rst_n on the way back and the release after the rising threshold, for one loss.

    held_pct is the highest rst_n in % of VDD while floor <= VDD < rising
    after the supply starts back. release_us runs from VDD crossing rising
    to the release edge, and is None with a problem unless exactly one
    release edge follows the return, at or after the crossing, and rst_n is
    still released at the end of the hold.
    """
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    reset = np.asarray(reset, dtype=float)
    if time.size < 2 or time[0] > loss.back or time[-1] < loss.end * (1 - 1e-9):
        raise ValueError(f"the record from {time[0]:g} s to {time[-1]:g} s does not cover the loss "
                         f"from {loss.back:g} s to {loss.end:g} s")

    after = (time >= loss.back) & (time <= loss.end)
    above = np.nonzero(after & (supply >= rising))[0]
    if above.size == 0:
        raise ValueError(f"the supply never reaches the rising threshold {rising:.4f} V after {loss.back:g} s")
    first = above[0]
    crossed = time[first]
    if first > 0 and supply[first - 1] < rising and time[first - 1] >= loss.back:
        fraction = (rising - supply[first - 1]) / (supply[first] - supply[first - 1])
        crossed = time[first - 1] + fraction * (time[first] - time[first - 1])

    window = after & (time < crossed) & (supply >= floor)
    held = float(np.max(reset[window] / supply[window])) * 100 if window.any() else 0.0

    edges = reset_edges(time[after], supply[after], reset[after], floor)
    rises = [moment for moment, kind in edges if kind == "rise"]
    if len(edges) != 1 or len(rises) != 1:
        return Return(held, None, f"{len(edges)} rst_n edges after the return, not one release")
    if rises[0] < crossed:
        return Return(held, None, f"rst_n released at {rises[0] * 1e6:.1f} us, before the rising threshold "
                                  f"at {crossed * 1e6:.1f} us")
    end_level = np.interp(loss.end, time, reset)
    if end_level <= RELEASE_FRACTION * np.interp(loss.end, time, supply):
        return Return(held, None, "rst_n not released at the end of the hold")
    return Return(held, (rises[0] - crossed) * 1e6)


def worst(returns):
    """Highest held_pct and longest release over several returns; no release if any has none."""
    if not returns:
        raise ValueError("no returns to judge")
    held = max(result.held_pct for result in returns)
    problems = [result.problem for result in returns if result.release_us is None]
    if problems:
        return Return(held, None, problems[0])
    return Return(held, max(result.release_us for result in returns))
