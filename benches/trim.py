import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sentil import bench  # noqa: E402
from sentil.session import SimulationError  # noqa: E402


def run(environment):
    with bench.Part(environment, "trim") as part:
        result = bench.shared_trim_search(environment, part)
        fall, rising = bench.thresholds_at(part, result.code, environment.temperature, result.threshold)

    hysteresis = rising - fall
    if hysteresis <= 0:
        raise SimulationError(f"rising threshold {rising:.4f} V is not above the falling one {fall:.4f} V")
    steps = result.steps()
    if not steps:
        raise SimulationError("the search measured a single code, so it has no step")
    if not result.in_range:
        print(f"warning: 1.62 V lies outside the trim range, code {result.code} is the end code", file=sys.stderr)

    bench.report("code", result.code)
    bench.report("vth_fall_27c_v", result.threshold)
    bench.report("vth_fall_v", fall)
    bench.report("hysteresis_mv", hysteresis * 1e3, 4)
    bench.report("step_min_mv", min(steps) * 1e3, 4)
    bench.report("step_max_mv", max(steps) * 1e3, 4)


if __name__ == "__main__":
    sys.exit(bench.main(run))
