import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sentil import bench, monitor, power_return  # noqa: E402
from sentil.session import SimulationError  # noqa: E402

STEP = 5e-6

# The return ramp crosses the window from 0.7 V to the rising threshold in about 5 us, so the
# step of the power-return runs is kept well under that.
RETURN_STEP = 1e-6

# A supply removed in a microsecond carries the divider tap down with it, to about 0.13 V below
# ground at tt, so the runaway check allows more than a threshold runs' 50 mV. The runaway bodies
# met so far left the tap near -0.9 V.
RETURN_RAIL_MARGIN = 0.3


def brown_outs(part, code, temperature, fall, rising):
    plan = monitor.brown_out_plan()
    time, supply, reset = part.simulate(code, plan.corners, plan.stop, temperature, STEP, label="brown_outs")
    errors, edges = monitor.count_errors(time, supply, reset, plan, fall, rising)
    bench.report("errors", errors)
    bench.report("edges", edges)
    bench.report("vth_fall_v", fall)


def judged_returns(part, code, temperature, rising, runs, name):
    """Each run from the released state, judged on every return it holds."""
    returns = []
    for run_plan in runs:
        label = f"{name}_fall_{run_plan.losses[0].fall * 1e6:g}us"
        time, supply, reset = part.simulate(code, run_plan.corners, run_plan.stop, temperature, RETURN_STEP,
                                            label=label, rail_margin=RETURN_RAIL_MARGIN)
        bench.check_released(time, supply, reset, power_return.RELEASED_BY)
        for loss in run_plan.losses:
            judged = power_return.judge_return(time, supply, reset, loss, rising)
            release = "none" if judged.release_us is None else f"{judged.release_us:.1f} us"
            print(f"fall {loss.fall * 1e6:g} us to {loss.level:g} V, off {loss.off * 1e6:g} us: "
                  f"held {judged.held_pct:.2f}%, release {release} {judged.problem}".rstrip(), file=sys.stderr)
            returns.append(judged)
    return power_return.worst(returns)


def report_returns(overall, name):
    bench.report(f"{name}_held_pct", overall.held_pct, 4)
    if overall.release_us is None:
        print(f"{name}: {overall.problem}, no release figure", file=sys.stderr)
    else:
        bench.report(f"{name}_release_us", overall.release_us, 4)


def power_returns(part, code, temperature, rising):
    """Supply removed from the released state and brought back from 0 V."""
    bench.report("vth_rise_v", rising)
    report_returns(judged_returns(part, code, temperature, rising, power_return.loss_runs(), "return"), "return")


def power_dips(part, code, temperature, rising):
    """Fast falls that stop between 0.3 and 0.6 V, and the return from there."""
    report_returns(judged_returns(part, code, temperature, rising, power_return.dip_runs(), "dip"), "dip")


def run(environment):
    with bench.Part(environment, "monitor") as part:
        result = bench.trim_search(part)
        fall, rising = bench.thresholds_at(part, result.code, environment.temperature, result.threshold)
        if rising <= fall:
            raise SimulationError(f"rising threshold {rising:.4f} V is not above the falling one {fall:.4f} V")
        brown_outs(part, result.code, environment.temperature, fall, rising)
        power_returns(part, result.code, environment.temperature, rising)
        power_dips(part, result.code, environment.temperature, rising)


if __name__ == "__main__":
    sys.exit(bench.main(run))
