import copy
import json
import math
from pathlib import Path

import pytest

from sentil import model
from sentil.model import (Comparator, Divider, Mismatch, Model, ModelError, Outcome, Point, Reference, Subthreshold,
                          delta_vth_voltage, thermal_voltage, threshold_noise, worst)

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def parameters():
    return json.loads((CASES / "model_parameters.json").read_text())


# Known answers, worked by hand at 27 C (VT = 25.8649 mV)

M1 = Subthreshold(slope=1.2, scale=1e-10, drain_factor=True)
M2 = Subthreshold(slope=1.4, scale=2e-12)


def test_thermal_voltage():
    assert thermal_voltage(27) == pytest.approx(0.0258649, abs=1e-7)


def test_delta_vth_known_answer():
    # M1 at VGS1 = 0.1 V carries 2.45499 nA; M2 at 1.5 times that sits at 0.272241 V. The drain
    # factor alone is worth -0.657 mV, so a lost factor of 2 or a flipped sign is caught.
    vt = thermal_voltage(27)
    current = M1.current(0.1, vt)
    assert current == pytest.approx(2.45499e-9, rel=1e-5)
    assert M1.vgs(current, vt) == pytest.approx(0.1, abs=1e-12)
    assert delta_vth_voltage(M1, M2, current, 1.5, vt) == pytest.approx(0.172241, abs=2e-6)


def test_delta_vth_slopes_not_swapped():
    vt = thermal_voltage(27)
    current = M1.current(0.1, vt)
    swapped = delta_vth_voltage(Subthreshold(1.4, 1e-10, True), Subthreshold(1.2, 2e-12), current, 1.5, vt)
    assert abs(swapped - 0.172241) > 0.01


def test_drain_factor_term_size():
    vt = thermal_voltage(27)
    current = M1.current(0.1, vt)
    bare = Subthreshold(1.2, 1e-10, drain_factor=False)
    raised = M1.vgs(current, vt) - bare.vgs(current, vt)
    assert raised == pytest.approx(0.000657, abs=2e-6)
    assert delta_vth_voltage(M1, M2, current, 1.5, vt) == pytest.approx(
        delta_vth_voltage(bare, M2, current, 1.5, vt) - raised, abs=1e-9)


def test_fit_recovers_slope_and_scale():
    vt = thermal_voltage(70)
    voltages = [0.12, 0.2]
    currents = [M1.current(voltage, vt) for voltage in voltages]
    fitted = Subthreshold.fit(currents, voltages, vt, drain_factor=True)
    assert fitted.slope == pytest.approx(1.2, rel=1e-9)
    assert fitted.scale == pytest.approx(1e-10, rel=1e-9)

    # the same points read without the drain factor give a wrong slope
    assert Subthreshold.fit(currents, voltages, vt).slope == pytest.approx(1.2, abs=0.05)
    assert abs(Subthreshold.fit(currents, voltages, vt).slope - 1.2) > 1e-3


def test_fit_rejects_falling_voltage():
    with pytest.raises(ModelError, match="does not rise"):
        Subthreshold.fit([1e-9, 2e-9], [0.3, 0.25], thermal_voltage(27))


def reference(**changes):
    vt = thermal_voltage(27)
    current = M1.current(0.1, vt)
    values = dict(m1=M1, m2=M2, k=1.5, m=2.0, r1=0.172241 / current, r0=10e6, ea_offset=0.0, residual=0.0,
                  line=0.0, supply=1.62)
    values.update(changes)
    return Reference(**values), current


def test_reference_loop_known_answer():
    # R1 chosen so the loop closes at VGS1 = 0.1 V: VREF = R0 * m * I1 = 49.0998 mV
    core, current = reference()
    vt = thermal_voltage(27)
    assert core.current(vt) == pytest.approx(current, rel=1e-4)
    assert core.equation_vref(vt) == pytest.approx(0.0490998, rel=1e-4)


def test_reference_ea_offset_raises_current():
    vt = thermal_voltage(27)
    base, _ = reference()
    raised, _ = reference(ea_offset=1e-3)
    assert raised.current(vt) > base.current(vt)


def test_reference_without_operating_point():
    core, _ = reference(r1=1.0)
    with pytest.raises(ModelError, match="no operating point"):
        core.current(thermal_voltage(27))


def divider():
    unit = 100e3
    return Divider(bottom=14 * unit, upper=46 * unit, segments=tuple(unit * 2 ** bit for bit in range(5)),
                   switches=(1e3,) * 5)


def test_divider_known_answer():
    # code 0: 4.6 + 3.1 over 1.4 Mohm; code 31: every segment in parallel with 1 kohm
    assert divider().gain(0) == pytest.approx(6.5, rel=1e-12)
    shorted = sum(100e3 * 2 ** bit * 1e3 / (100e3 * 2 ** bit + 1e3) for bit in range(5))
    assert shorted == pytest.approx(4980.76, abs=0.01)
    assert divider().gain(31) == pytest.approx((4.6e6 + 4980.76 + 1.4e6) / 1.4e6, rel=1e-8)


def test_divider_bit_order():
    # bit 0 is the one-unit segment, so code 1 and code 16 differ
    assert divider().top(1) == pytest.approx(4.6e6 + 3.1e6 - 100e3 + parallel(100e3, 1e3))
    assert divider().top(16) == pytest.approx(4.6e6 + 3.1e6 - 1.6e6 + parallel(1.6e6, 1e3))


def parallel(first, second):
    return first * second / (first + second)


def test_threshold_known_answer():
    core, _ = reference(residual=0.3 - 0.0490998)
    point = Point(27, core, divider(), Comparator(offset=1e-3, hysteresis=10e-3))
    # (0.3 + 0.001 - 0.005) * 6.5
    assert point.falling_threshold(0) == pytest.approx(1.924, abs=2e-5)


def test_threshold_with_line_slope():
    core, _ = reference(residual=0.3 - 0.0490998, line=0.01)
    point = Point(27, core, divider(), Comparator(offset=0.0, hysteresis=0.0))
    supply = point.falling_threshold(0)
    # the threshold is a fixed point of VDD = gain * VREF(VDD)
    assert supply == pytest.approx(6.5 * core.vref(thermal_voltage(27), supply), abs=1e-9)
    assert supply == pytest.approx(6.5 * (0.3 + 0.01 * (supply - 1.62)), abs=1e-4)


def test_hysteresis_lowers_falling_trip():
    assert Comparator(offset=2e-3, hysteresis=10e-3).falling_trip(0.3) == pytest.approx(0.297)


# Parameters

def test_model_from_parameters(parameters):
    built = Model.from_parameters(parameters)
    assert sorted(built.points) == [0, 27, 70]

    # the nominal VREF is the core's, whatever the equation leaves
    assert built.vref(27) == pytest.approx(0.3, abs=1e-9)
    result = built.trim()
    assert 0 <= result.code < 32 and result.in_range
    assert abs(result.threshold - 1.62) < 0.012


def test_missing_block_fails(parameters):
    del parameters["nominal"]["27"]["comparator"]
    with pytest.raises(ModelError, match="no comparator"):
        Model.from_parameters(parameters)


def test_missing_temperature_fails(parameters):
    del parameters["nominal"]["70"]
    with pytest.raises(ModelError, match="no results at 70"):
        Model.from_parameters(parameters)


@pytest.mark.parametrize("value", ["0.45", None, float("nan"), True, [0.45]])
def test_garbled_value_fails(parameters, value):
    parameters["nominal"]["0"]["reference"]["r1p"] = value
    with pytest.raises(ModelError, match="r1p"):
        Model.from_parameters(parameters)


def test_comparator_rise_below_fall_fails(parameters):
    table = parameters["nominal"]["27"]["comparator"]
    table["rise"], table["fall"] = table["fall"], table["rise"]
    with pytest.raises(ModelError, match="not above its fall"):
        Model.from_parameters(parameters)


def test_short_list_fails(parameters):
    parameters["nominal"]["27"]["divider"]["segments"].pop()
    with pytest.raises(ModelError, match="segments"):
        Model.from_parameters(parameters)


def test_temperature_outside_fails(parameters):
    with pytest.raises(ModelError, match="outside"):
        Model.from_parameters(parameters).falling_threshold(16, 85)


def test_temperature_between_points(parameters):
    built = Model.from_parameters(parameters)
    middle = built.falling_threshold(16, 45)
    ends = sorted(built.falling_threshold(16, temperature) for temperature in (27, 70))
    assert ends[0] - 0.002 < middle < ends[1] + 0.002


# Mismatch

def test_mismatch_spreads(parameters):
    built = Model.from_parameters(parameters)
    spreads = Mismatch.from_parameters(parameters, built)
    assert spreads.units == [14, 46, 1, 2, 4, 8, 16]

    # the hand-made samples shift the comparator by -0.5, 0.7, 0.2 and -0.4 mV
    expected = math.sqrt((0.5 ** 2 + 0.7 ** 2 + 0.2 ** 2 + 0.4 ** 2) / 4) * 1e-3
    assert spreads.sigma("offset")[1] == pytest.approx(expected, rel=1e-6)


def test_draws_follow_the_samples(parameters):
    built = Model.from_parameters(parameters)
    spreads = Mismatch.from_parameters(parameters, built)
    offsets = [draw["offset"][27] for draw in spreads.draws(4000, seed=3)]
    spread = math.sqrt(sum(value ** 2 for value in offsets) / len(offsets))
    assert spread == pytest.approx(spreads.sigma("offset")[1], rel=0.05)


def test_draws_repeat_with_seed(parameters):
    built = Model.from_parameters(parameters)
    spreads = Mismatch.from_parameters(parameters, built)
    first = [draw["pair"][0] for draw in spreads.draws(5, seed=7)]
    second = [draw["pair"][0] for draw in spreads.draws(5, seed=7)]
    assert first == second


def test_too_few_samples_fail(parameters):
    parameters["samples"] = parameters["samples"][:2]
    built = Model.from_parameters(parameters)
    with pytest.raises(ModelError, match="fewer than three"):
        Mismatch.from_parameters(parameters, built)


def test_repeated_seed_fails(parameters):
    parameters["samples"][1]["seed"] = parameters["samples"][0]["seed"]
    built = Model.from_parameters(parameters)
    with pytest.raises(ModelError, match="repeat a seed"):
        Mismatch.from_parameters(parameters, built)


def test_perturbed_moves_threshold(parameters):
    built = Model.from_parameters(parameters)
    spreads = Mismatch.from_parameters(parameters, built)
    draw = next(spreads.draws(1, seed=1))
    calm = copy.deepcopy(draw)
    for source in model.SOURCES:
        calm[source] = {temperature: 0.0 for temperature in calm[source]}
    calm["divider"] = [0.0] * len(calm["divider"])
    assert built.perturbed(calm).falling_threshold(16, 27) == pytest.approx(built.falling_threshold(16, 27))
    assert built.perturbed(draw).falling_threshold(16, 27) != pytest.approx(built.falling_threshold(16, 27))


# Worst and noise

def outcome(index, value):
    return Outcome(index=index, code=16, in_range=True, thresholds={0: 1.62, 70: value}, start_rising=1.67)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_picks_smaller_margin_either_order(order):
    pair = [outcome(0, 1.64), outcome(1, 1.585)]
    chosen = worst([pair[index] for index in order])
    assert chosen.index == 1


def test_margin_negative_outside():
    assert outcome(0, 1.67).margin() == pytest.approx(1.6605 - 1.67)
    assert not outcome(0, 1.67).passed()
    assert Outcome(0, 0, False, {0: 1.62, 70: 1.62}, 1.67).passed()
    assert not Outcome(0, 0, False, {0: 1.65, 70: 1.67}, 1.67).passed()


def high_part(start_rising):
    """A part at 27 C whose rising threshold at code 16 is start_rising."""
    vt = thermal_voltage(27)
    core, _ = reference()
    comparator = Comparator(offset=0.0, hysteresis=10e-3)
    trip = start_rising / divider().gain(16)
    vref = trip - 0.5 * comparator.hysteresis
    core, _ = reference(residual=vref - core.equation_vref(vt))
    return Model(corner="test", points={27: Point(27, core, divider(), comparator)})


def test_rising_threshold_sits_a_hysteresis_above():
    part = high_part(1.85)
    assert part.rising_threshold(16, 27) == pytest.approx(1.85, abs=1e-9)
    gap = part.rising_threshold(16, 27) - part.falling_threshold(16, 27)
    assert gap == pytest.approx(10e-3 * divider().gain(16), rel=1e-9)


def test_high_part_starts_at_the_top_of_the_supply():
    # A code-16 rising threshold of 1.85 V is measured once the part is powered up to 1.98 V.
    part = high_part(1.85)
    result = model.trim_outcome(part, 0, judged=(27,))
    assert result.startable
    assert result.code > 16
    assert result.passed()
    assert not model.trim_outcome(part, 0, judged=(27,), power_up=1.8).passed()


def test_part_above_the_supply_cannot_start():
    result = model.trim_outcome(high_part(2.0), 0, judged=(27,))
    assert not result.startable
    assert not result.passed()
    counts, outside, unstartable = model.code_counts([result, model.trim_outcome(high_part(1.85), 1, (27,))])
    assert (sum(counts), outside, unstartable) == (1, 0, 1)


def test_worst_of_nothing_fails():
    with pytest.raises(ModelError):
        worst([])


def test_threshold_noise_sums_squares():
    assert threshold_noise({"core": 0.3, "divider": 0.4}) == pytest.approx(0.5)
    with pytest.raises(ModelError):
        threshold_noise({"core": float("nan")})
    with pytest.raises(ModelError):
        threshold_noise({})


# Spread against transistors

def test_check_spread_known_answer(parameters):
    spread, temperature = model.check_spread(parameters)
    assert temperature == 27
    assert spread == pytest.approx(math.sqrt(30e-6 / 8), rel=1e-9)


def test_check_spread_needs_thirty_samples(parameters):
    parameters["check"]["samples"] = parameters["check"]["samples"][:29]
    with pytest.raises(ModelError, match="fewer than 30"):
        model.check_spread(parameters)


@pytest.mark.parametrize("damage", ["missing", "garbled", "repeated", "flat"])
def test_bad_check_run_fails(parameters, damage):
    samples = parameters["check"]["samples"]
    if damage == "missing":
        del parameters["check"]
    elif damage == "garbled":
        samples[3]["vref"] = "0.3"
    elif damage == "repeated":
        samples[5]["seed"] = samples[4]["seed"]
    else:
        for sample in samples:
            sample["vref"] = 0.3
    with pytest.raises(ModelError):
        model.check_spread(parameters)


def test_reference_samples_join_the_reference_sources(parameters):
    built = Model.from_parameters(parameters)
    spreads = Mismatch.from_parameters(parameters, built)
    assert spreads.seeds == [1, 2, 3, 4, 5, 6]
    assert spreads.sources["pair"].shape == (6, 3)
    assert spreads.sources["k"].shape == (6, 3)
    assert spreads.sources["offset"].shape == (4, 3)
    without = dict(parameters, reference_samples=[])
    assert Mismatch.from_parameters(without, built).sources["pair"].shape == (4, 3)


def test_reference_sample_without_a_block_fails(parameters):
    del parameters["reference_samples"][0]["27"]["mirror"]
    with pytest.raises(ModelError, match="mirror"):
        Mismatch.from_parameters(parameters, Model.from_parameters(parameters))


def test_draw_spread_follows_the_sources(parameters):
    built = Model.from_parameters(parameters)
    spreads = Mismatch.from_parameters(parameters, built)
    drawn = model.draw_vref_spread(built, spreads, 27, 2000, 1)
    calm = Mismatch(spreads.temperatures, {name: 0 * values for name, values in spreads.sources.items()},
                    spreads.unit_sigma, spreads.units, spreads.seeds)
    assert drawn > 0
    assert model.draw_vref_spread(built, calm, 27, 200, 1) < 1e-6 * drawn
    with pytest.raises(ModelError):
        model.draw_vref_spread(built, spreads, 25, 10, 1)
