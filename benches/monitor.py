import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sentil import bench, monitor  # noqa: E402
from sentil.session import SimulationError  # noqa: E402

STEP = 5e-6


def run(environment):
    plan = monitor.brown_out_plan()
    with bench.Part(environment, "monitor") as part:
        result = bench.trim_search(part)
        fall, rising = bench.thresholds_at(part, result.code, environment.temperature, result.threshold)
        if rising <= fall:
            raise SimulationError(f"rising threshold {rising:.4f} V is not above the falling one {fall:.4f} V")
        time, supply, reset = part.simulate(result.code, plan.corners, plan.stop, environment.temperature,
                                            STEP, label="brown_outs")

    errors, edges = monitor.count_errors(time, supply, reset, plan, fall, rising)
    bench.report("errors", errors)
    bench.report("edges", edges)
    bench.report("vth_fall_v", fall)


if __name__ == "__main__":
    sys.exit(bench.main(run))
