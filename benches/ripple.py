import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sentil import bench, deck  # noqa: E402
from sentil.session import SimulationError  # noqa: E402
from sentil.waveform import reset_edges  # noqa: E402

LEVEL = 1.76
AMPLITUDE = 0.1
CYCLES = 200
RIPPLE_START = bench.FALL_START
STEP = 5e-6


def run(environment):
    ripple_end = RIPPLE_START + CYCLES * deck.RIPPLE_PERIOD
    stop = ripple_end + 5e-6

    # The base drops by half the ripple at its first rising edge, so the sum steps up from the level
    low = LEVEL - AMPLITUDE / 2
    corners = [(0.0, 0.0), (bench.POWER_UP, LEVEL), (RIPPLE_START, LEVEL),
               (RIPPLE_START + deck.RIPPLE_EDGE, low), (stop, low)]
    ripple = deck.ripple_params(AMPLITUDE, RIPPLE_START, CYCLES)

    with bench.Part(environment, "ripple", ripple=True) as part:
        result = bench.trim_search(part)
        time, supply, reset = part.simulate(result.code, corners, stop, environment.temperature, STEP,
                                            ripple=ripple, label="ripple")

    bench.check_released(time, supply, reset, RIPPLE_START)
    edges = reset_edges(time, supply, reset)
    if not edges or edges[0][1] != "rise" or edges[0][0] > RIPPLE_START:
        raise SimulationError(f"rst_n edges do not start with a release before the ripple: {edges[:3]}")
    toggles = len(edges) - 1
    during = (time >= RIPPLE_START) & (time <= ripple_end)
    lowest = float(np.min(reset[during] / supply[during])) * 100

    bench.report("toggles", toggles)
    bench.report("lowest_pct", lowest, 4)
    bench.report("released", 1)


if __name__ == "__main__":
    sys.exit(bench.main(run))
