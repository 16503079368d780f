import json
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sentil import bench, blocks, model  # noqa: E402

YIELD_DRAWS = 2000
YIELD_SEED = 1
SPREAD_DRAWS = 4000
SPREAD_SEED = 2

# Samples simulated at a time. The bench starts after the locked rows' runs have been handed out,
# so four at a time finish it in about 17 minutes instead of 45, while the other benches thin out.
WORKERS = 4


def log(text):
    print(text, file=sys.stderr, flush=True)


def summarize(data):
    """A short trim yield over the model's draws, and its VREF spread against the check run."""
    nominal = model.Model.from_parameters(data)
    spreads = model.Mismatch.from_parameters(data, nominal)
    outcomes = [model.trim_outcome(nominal.perturbed(draw), index)
                for index, draw in enumerate(spreads.draws(YIELD_DRAWS, YIELD_SEED))]
    passed = sum(outcome.passed() for outcome in outcomes)
    bench.report("trim_yield_pct", 100.0 * passed / len(outcomes), 5)
    _, outside, unstartable = model.code_counts(outcomes)
    bench.report("trim_out_of_range", outside)
    bench.report("trim_unstartable", unstartable)

    measured, temperature = model.check_spread(data)
    drawn = model.draw_vref_spread(nominal, spreads, temperature, SPREAD_DRAWS, SPREAD_SEED)
    bench.report("vref_sigma_model_mv", drawn * 1e3, 4)
    bench.report("vref_sigma_transistor_mv", measured * 1e3, 4)
    bench.report("spread_ratio", drawn / measured, 4)
    bench.report("model_samples", len(spreads.seeds))


def run(environment):
    corner = blocks.corner_of()
    started = time.monotonic()
    data = blocks.simulate(environment.folder / "blocks", environment.header, environment.netlist, corner,
                           workers=WORKERS,
                           progress=lambda label: log(f"blocks, {label}: {time.monotonic() - started:.0f} s"))
    path = environment.folder / "parameters.json"
    path.write_text(json.dumps(data, indent=1) + "\n")
    log(f"parameters written to {path}")

    summarize(data)
    log(f"whole bench: {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    sys.exit(bench.main(run))
