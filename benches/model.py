import json
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sentil import bench, block_noise, blocks, model  # noqa: E402
from sentil.session import SimulationError  # noqa: E402

# Codes compared besides the trim code, chosen so every threshold stays between the supply-low
# trip (at most 1.45 V) and the 1.8 V that the threshold runs power up to.
CODE_STEPS = (-4, 4)
SPREAD = 0.025
MID_CODE = 16


def log(text):
    print(text, file=sys.stderr, flush=True)


def compared_codes(code):
    return sorted({code} | {min(max(code + step, 0), model.CODES - 1) for step in CODE_STEPS})


def compare(environment, data):
    """Model against the whole monitor on transistors, at the model's trim code and four codes either side."""
    nominal = model.Model.from_parameters(data)
    result = nominal.trim()
    predicted, measured = {}, {}
    with bench.Part(environment, "monitor") as part:
        meter = bench.ThresholdMeter(part, environment.temperature)
        for code in compared_codes(result.code):
            predicted[code] = nominal.falling_threshold(code, environment.temperature)
            measured[code], _ = meter.measure(code, expected=predicted[code], spread=SPREAD)
            log(f"code {code}: model {predicted[code]:.5f} V, transistors {measured[code]:.5f} V")

    errors = {code: abs(predicted[code] - measured[code]) for code in predicted}
    bench.report("vth_fall_error_mv", max(errors.values()) * 1e3, 4)
    bench.report("code", result.code)
    bench.report("vth_fall_model_v", predicted[result.code])
    bench.report("vth_fall_monitor_v", measured[result.code])
    return nominal


def summarize(nominal):
    """The model's own figures: untrimmed threshold and equation residual."""
    bench.report("vth_fall_mid_v", nominal.falling_threshold(MID_CODE, 27))
    residual = max(abs(point.reference.residual) for point in nominal.points.values())
    bench.report("vref_residual_mv", residual * 1e3, 4)


def threshold_noise(environment, nominal):
    """The model's threshold noise from each block's own .noise run at the run's temperature."""
    netlist = [environment.netlist] + bench.schematics_missing(environment.netlist)
    parts = block_noise.run(environment.folder / "noise", environment.header, netlist, environment.temperature)
    point = nominal.points.get(environment.temperature)
    if point is None:
        raise SimulationError(f"the model has no point at {environment.temperature:g} C")
    referred = block_noise.supply_referred(parts, point.noise_gain(block_noise.MID_CODE))
    for name, value in parts.items():
        bench.report(f"noise_{name}_uv", value * 1e6, 4)
    bench.report("threshold_noise_mv", model.threshold_noise(referred) * 1e3, 4)


def run(environment):
    corner = blocks.corner_of()
    started = time.monotonic()
    data = blocks.simulate(environment.folder / "blocks", environment.header, environment.netlist, corner,
                           seeds=(), reference_seeds=(), check_seeds=(),
                           progress=lambda label: log(f"blocks, {label}: {time.monotonic() - started:.0f} s"))
    path = environment.folder / "parameters.json"
    path.write_text(json.dumps(data, indent=1) + "\n")
    log(f"parameters written to {path}")

    nominal = compare(environment, data)
    summarize(nominal)
    threshold_noise(environment, nominal)
    log(f"whole bench: {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    sys.exit(bench.main(run))
