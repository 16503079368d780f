"""Falling threshold of Sentil from its design equations.

Every parameter comes from the block simulations of one corner (sentil.blocks),
at 0, 27 and 70 C. The reference follows the Delta-Vth equation of the
architecture, the divider its unit string and switches, the comparator its
offset and hysteresis, and the falling threshold is

    VDD_fall = (VREF + Vos - Vh/2) * (R_top(code) + R_bot) / R_bot
"""
import math
from dataclasses import dataclass, replace

import numpy as np

from . import trim
from .deck import CODES, code_bits

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

TEMPERATURES = (0, 27, 70)
BLOCK_NAMES = ("reference", "mirror", "pair", "divider", "comparator")

# Reference current search: from M1 at three VT up to 10 uA
LOWEST_VGS1 = 3.0
HIGHEST_CURRENT = 1e-5
SOLVER_STEPS = 200


class ModelError(ValueError):
    pass


def thermal_voltage(temperature):
    return BOLTZMANN * (temperature + KELVIN) / CHARGE


def parallel(first, second):
    return first * second / (first + second)


# Devices

@dataclass(frozen=True)
class Subthreshold:
    """Diode-connected MOS in weak inversion.

    I = scale * exp(VGS / (slope * VT)) * (1 - exp(-VGS / VT)), where scale holds
    I0 * W/L * exp(-Vth / (slope * VT)). The drain factor is kept for M1 only:
    M2 sits over 15 VT, where it is below 1e-7.
    """
    slope: float
    scale: float
    drain_factor: bool = False

    def factor(self, vgs, vt):
        return 1.0 - math.exp(-vgs / vt) if self.drain_factor else 1.0

    def current(self, vgs, vt):
        return self.scale * math.exp(vgs / (self.slope * vt)) * self.factor(vgs, vt)

    def vgs(self, current, vt):
        if not current > 0:
            raise ModelError(f"no gate voltage for a current of {current!r} A")

        # Newton from the bare exponential; the drain factor only raises VGS
        voltage = self.slope * vt * math.log(current / self.scale)
        if voltage <= 0:
            raise ModelError(f"{current:.3g} A needs VGS of {voltage:.3g} V, outside weak inversion's use here")
        for _ in range(50):
            error = self.slope * vt * (math.log(current / self.scale) - math.log(self.factor(voltage, vt))) - voltage
            if abs(error) < 1e-12:
                return voltage
            derivative = -1.0
            if self.drain_factor:
                exponent = math.exp(-voltage / vt)
                derivative -= self.slope * exponent / (1.0 - exponent)
            voltage -= error / derivative
            if voltage <= 0:
                raise ModelError(f"gate voltage at {current:.3g} A did not converge")
        raise ModelError(f"gate voltage at {current:.3g} A did not converge")

    @classmethod
    def fit(cls, currents, voltages, vt, drain_factor=False):
        """Slope and scale through two measured points of the diode."""
        (first_current, second_current), (first_vgs, second_vgs) = currents, voltages
        if not (first_current > 0 and second_current > 0 and first_current != second_current):
            raise ModelError(f"a fit needs two different positive currents, got {currents}")
        if not (first_vgs > 0 and second_vgs > 0):
            raise ModelError(f"a fit needs positive gate voltages, got {voltages}")

        shape = cls(1.0, 1.0, drain_factor)
        log_ratio = math.log(second_current / first_current)
        log_ratio -= math.log(shape.factor(second_vgs, vt) / shape.factor(first_vgs, vt))
        if (second_vgs - first_vgs) * log_ratio <= 0:
            raise ModelError(f"gate voltage does not rise with current: {currents} A, {voltages} V")
        slope = (second_vgs - first_vgs) / (vt * log_ratio)
        scale = first_current / (math.exp(first_vgs / (slope * vt)) * shape.factor(first_vgs, vt))
        return cls(slope, scale, drain_factor)


# Blocks

def delta_vth_voltage(m1, m2, current, k, vt):
    """V_R1 = VGS2 - VGS1 with I2 = k * I1.

    Written term by term as in the design equation: the threshold difference
    sits in the two scales, and M1's drain factor 1 - exp(-VGS1/VT) raises
    VGS1, so its log enters with a plus sign and a negative value.
    """
    vgs1 = m1.vgs(current, vt)
    return (m2.slope * vt * math.log(k * current / m2.scale)
            - m1.slope * vt * math.log(current / m1.scale)
            + m1.slope * vt * math.log(m1.factor(vgs1, vt)))


@dataclass(frozen=True)
class Reference:
    m1: Subthreshold
    m2: Subthreshold
    k: float            # I2/I1, M4 over M3
    m: float            # I5/I1, M5 over M3
    r1: float
    r0: float
    ea_offset: float    # v(r1p) - v(nbias) held by the error amplifier
    residual: float     # core VREF minus this equation, at the core's supply
    line: float         # dVREF/dVDD
    supply: float       # VDD of the core run
    pair_offset: float = 0.0   # Delta-Vth mismatch of the pair, at fixed currents

    def r1_voltage(self, current, vt):
        return delta_vth_voltage(self.m1, self.m2, current, self.k, vt) + self.pair_offset + self.ea_offset

    def current(self, vt):
        """I1 where the loop closes: V_R1 + EA offset = I1 * R1."""
        def excess(current):
            return self.r1_voltage(current, vt) - current * self.r1

        low, high = self.m1.current(LOWEST_VGS1 * vt, vt), HIGHEST_CURRENT
        if not (low < high and excess(low) > 0 > excess(high)):
            raise ModelError(f"the reference loop has no operating point between {low:g} and {high:g} A")
        low, high = math.log(low), math.log(high)
        for _ in range(SOLVER_STEPS):
            middle = 0.5 * (low + high)
            if excess(math.exp(middle)) > 0:
                low = middle
            else:
                high = middle
            if high - low < 1e-12:
                break
        return math.exp(0.5 * (low + high))

    def equation_vref(self, vt):
        """VREF = (R0/R1) * (I5/I1) * V_R1."""
        current = self.current(vt)
        return (self.r0 / self.r1) * self.m * current * self.r1

    def vref(self, vt, supply):
        return self.equation_vref(vt) + self.residual + self.line * (supply - self.supply)


@dataclass(frozen=True)
class Divider:
    bottom: float
    upper: float
    segments: tuple     # bit 0 to bit 4, ohm
    switches: tuple     # on-resistance of each bit's switch, ohm

    def top(self, code):
        total = self.upper
        for bit, segment, switch in zip(code_bits(code), self.segments, self.switches):
            total += parallel(segment, switch) if bit else segment
        return total

    def gain(self, code):
        """VDD over vtap: (R_top(code) + R_bot) / R_bot."""
        return (self.top(code) + self.bottom) / self.bottom

    def units(self):
        """Unit counts of bottom, upper and the segments, in units of the bit-0 segment."""
        unit = self.segments[0]
        return [round(value / unit) for value in (self.bottom, self.upper, *self.segments)]


@dataclass(frozen=True)
class Comparator:
    offset: float       # mid-point of the two trips, inp minus inn
    hysteresis: float   # rising minus falling trip at the input

    def falling_trip(self, vref):
        return vref + self.offset - 0.5 * self.hysteresis

    def rising_trip(self, vref):
        return vref + self.offset + 0.5 * self.hysteresis


@dataclass(frozen=True)
class Point:
    """The monitor at one corner and temperature."""
    temperature: float
    reference: Reference
    divider: Divider
    comparator: Comparator

    def falling_threshold(self, code):
        """VDD_fall = (VREF + Vos - Vh/2) * gain, with VREF following VDD by its line slope."""
        return self.threshold(code, self.comparator.falling_trip)

    def rising_threshold(self, code):
        """VDD_rise = (VREF + Vos + Vh/2) * gain, in the same way."""
        return self.threshold(code, self.comparator.rising_trip)

    def noise_gain(self, code):
        """Threshold volts per volt at the comparator's input: the gain, raised by VREF's line slope."""
        gain = self.divider.gain(code)
        return gain / (1.0 - gain * self.reference.line)

    def threshold(self, code, trip):
        vt = thermal_voltage(self.temperature)
        gain = self.divider.gain(code)
        reference = self.reference
        at_supply = trip(reference.vref(vt, reference.supply))
        threshold = gain * (at_supply - reference.line * reference.supply) / (1.0 - gain * reference.line)
        if not (math.isfinite(threshold) and threshold > 0):
            raise ModelError(f"threshold at code {code} is {threshold!r}")
        return threshold


# Parameters from the block simulations

def number(table, key, where, positive=True):
    if key not in table:
        raise ModelError(f"{where} has no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}.{key} is not a number: {value!r}")
    if positive and value <= 0:
        raise ModelError(f"{where}.{key} must be positive, got {value!r}")
    return float(value)


def numbers(table, key, where, count, positive=True):
    if key not in table or not isinstance(table[key], (list, tuple)) or len(table[key]) != count:
        raise ModelError(f"{where}.{key} must be a list of {count} numbers")
    return [number({key: value}, key, where, positive) for value in table[key]]


def block(blocks, name, where):
    if not isinstance(blocks, dict) or not isinstance(blocks.get(name), dict):
        raise ModelError(f"{where} has no {name} block")
    return blocks[name]


def fit_pair(blocks, vt, where):
    pair = block(blocks, "pair", where)
    devices = []
    for name, drain_factor in (("m1", True), ("m2", False)):
        if not isinstance(pair.get(name), dict):
            raise ModelError(f"{where}.pair has no {name}")
        table = pair[name]
        currents = numbers(table, "current", f"{where}.pair.{name}", 2)
        voltages = numbers(table, "vgs", f"{where}.pair.{name}", 2)
        devices.append(Subthreshold.fit(currents, voltages, vt, drain_factor))
    return devices


def read_reference(blocks, temperature, where):
    """The reference from its pair, mirror and core runs."""
    vt = thermal_voltage(temperature)
    m1, m2 = fit_pair(blocks, vt, where)

    mirror = block(blocks, "mirror", where)
    i3, i4, i5 = (number(mirror, key, f"{where}.mirror") for key in ("i3", "i4", "i5"))

    core = block(blocks, "reference", where)
    supplies = numbers(core, "vdd", f"{where}.reference", 2)
    vrefs = numbers(core, "vref", f"{where}.reference", 2)
    if supplies[1] == supplies[0]:
        raise ModelError(f"{where}.reference needs two different supplies")
    i1 = number(core, "i1", f"{where}.reference")
    r1p, r1n, nbias = (number(core, key, f"{where}.reference") for key in ("r1p", "r1n", "nbias"))
    r1 = (r1p - r1n) / i1
    r0 = vrefs[0] / number(core, "i5", f"{where}.reference")
    if r1 <= 0:
        raise ModelError(f"{where}.reference: r1p is not above r1n")

    reference = Reference(m1=m1, m2=m2, k=i4 / i3, m=i5 / i3, r1=r1, r0=r0, ea_offset=r1p - nbias,
                          residual=0.0, line=(vrefs[1] - vrefs[0]) / (supplies[1] - supplies[0]),
                          supply=supplies[0])
    return replace(reference, residual=vrefs[0] - reference.equation_vref(vt))


def read_point(blocks, temperature, where):
    reference = read_reference(blocks, temperature, where)

    table = block(blocks, "divider", where)
    divider = Divider(bottom=number(table, "bottom", f"{where}.divider"),
                      upper=number(table, "upper", f"{where}.divider"),
                      segments=tuple(numbers(table, "segments", f"{where}.divider", 5)),
                      switches=tuple(numbers(table, "switches", f"{where}.divider", 5)))

    table = block(blocks, "comparator", where)
    inn, fall, rise = (number(table, key, f"{where}.comparator") for key in ("inn", "fall", "rise"))
    if rise <= fall:
        raise ModelError(f"{where}.comparator rises at {rise:.5f} V, not above its fall at {fall:.5f} V")
    comparator = Comparator(offset=0.5 * (fall + rise) - inn, hysteresis=rise - fall)

    return Point(temperature, reference, divider, comparator)


def read_temperatures(data, where):
    temperatures = data.get("temperatures")
    if not isinstance(temperatures, list) or len(temperatures) < 3:
        raise ModelError(f"{where} must list at least three temperatures")
    return [number({"t": value}, "t", where, positive=False) for value in temperatures]


def read_points(record, temperatures, where):
    if not isinstance(record, dict):
        raise ModelError(f"{where} is not a table")
    points = {}
    for temperature in temperatures:
        key = f"{temperature:g}"
        if key not in record:
            raise ModelError(f"{where} has no results at {key} C")
        points[temperature] = read_point(record[key], temperature, f"{where}.{key}")
    return points


def lagrange(points, temperature):
    """Quadratic through the three nearest points, for temperatures between them."""
    temperatures = sorted(points, key=lambda known: abs(known - temperature))[:3]
    total = 0.0
    for known in temperatures:
        weight = 1.0
        for other in temperatures:
            if other != known:
                weight *= (temperature - other) / (known - other)
        total += weight * points[known]
    return total


@dataclass
class Model:
    corner: str
    points: dict        # temperature -> Point

    @classmethod
    def from_parameters(cls, data):
        if not isinstance(data, dict):
            raise ModelError("parameters are not a table")
        temperatures = read_temperatures(data, "parameters")
        corner = data.get("corner")
        if not isinstance(corner, str) or not corner:
            raise ModelError("parameters name no corner")
        return cls(corner=corner, points=read_points(data.get("nominal"), temperatures, "nominal"))

    def falling_threshold(self, code, temperature):
        if temperature in self.points:
            return self.points[temperature].falling_threshold(code)
        low, high = min(self.points), max(self.points)
        if not low <= temperature <= high:
            raise ModelError(f"{temperature} C lies outside the simulated {low:g} to {high:g} C")
        return lagrange({known: point.falling_threshold(code) for known, point in self.points.items()},
                        temperature)

    def rising_threshold(self, code, temperature):
        if temperature not in self.points:
            raise ModelError(f"no simulated point at {temperature} C for the rising threshold")
        return self.points[temperature].rising_threshold(code)

    def vref(self, temperature):
        point = self.points[temperature]
        reference = point.reference
        return reference.vref(thermal_voltage(temperature), reference.supply)

    def trim(self, temperature=27):
        """The product's one-point search, run on the model."""
        return trim.search(lambda code: self.falling_threshold(code, temperature))

    def perturbed(self, draw):
        """The model with one draw of mismatch: a dict of source -> deviation per temperature."""
        points = {}
        for temperature, point in self.points.items():
            reference = point.reference
            reference = replace(reference,
                                pair_offset=draw["pair"][temperature],
                                k=reference.k * (1 + draw["k"][temperature]),
                                m=reference.m * (1 + draw["m"][temperature]),
                                r1=reference.r1 * (1 + draw["r1"][temperature]),
                                r0=reference.r0 * (1 + draw["r0"][temperature]),
                                ea_offset=reference.ea_offset + draw["ea_offset"][temperature])
            divider = point.divider
            factors = draw["divider"]
            divider = replace(divider,
                              bottom=divider.bottom * (1 + factors[0]),
                              upper=divider.upper * (1 + factors[1]),
                              segments=tuple(value * (1 + factor)
                                             for value, factor in zip(divider.segments, factors[2:])))
            comparator = replace(point.comparator,
                                 offset=point.comparator.offset + draw["offset"][temperature],
                                 hysteresis=point.comparator.hysteresis + draw["hysteresis"][temperature])
            points[temperature] = replace(point, reference=reference, divider=divider, comparator=comparator)
        return Model(corner=self.corner, points=points)


# Mismatch

REFERENCE_SOURCES = ("pair", "k", "m", "r1", "r0", "ea_offset")
SOURCES = REFERENCE_SOURCES + ("offset", "hysteresis")
GROUPS = (("pair",), ("k", "m"), ("r1",), ("r0",), ("ea_offset",), ("offset", "hysteresis"))


def pair_shift(sample, base, temperature):
    """VGS2 - VGS1 of a sample's pair over the nominal one, at the nominal currents."""
    vt = thermal_voltage(temperature)
    current = base.current(vt)
    k = base.k
    return ((sample.m2.vgs(k * current, vt) - sample.m1.vgs(current, vt))
            - (base.m2.vgs(k * current, vt) - base.m1.vgs(current, vt)))


def reference_deviations(sample, base, temperature):
    """One sample's reference deviation from nominal, source by source."""
    return {
        "pair": pair_shift(sample, base, temperature),
        "k": sample.k / base.k - 1,
        "m": sample.m / base.m - 1,
        "r1": sample.r1 / base.r1 - 1,
        "r0": sample.r0 / base.r0 - 1,
        "ea_offset": sample.ea_offset - base.ea_offset,
    }


def deviations(point, nominal, temperature):
    """One sample's deviation from nominal, source by source."""
    found = reference_deviations(point.reference, nominal.reference, temperature)
    found["offset"] = point.comparator.offset - nominal.comparator.offset
    found["hysteresis"] = point.comparator.hysteresis - nominal.comparator.hysteresis
    return found


@dataclass
class Mismatch:
    """Spreads from the fixed-seed samples.

    Each source keeps the samples' deviations at every temperature, so a draw
    carries the same part across temperature. The divider's units share one
    relative spread, pooled over its segments. The reference's sources also take
    the reference samples, which hold the pair, mirror and core runs alone.
    """
    temperatures: list
    sources: dict       # source -> array, samples x temperatures
    unit_sigma: float   # relative spread of one divider unit
    units: list         # unit counts of bottom, upper and the five segments
    seeds: list

    @classmethod
    def from_parameters(cls, data, model):
        temperatures = sorted(model.points)
        samples = data.get("samples")
        if not isinstance(samples, list) or len(samples) < 3:
            raise ModelError("parameters hold fewer than three mismatch samples")

        rows = {source: [] for source in SOURCES}
        pooled, seeds = [], []
        units = model.points[temperatures[0]].divider.units()
        for index, sample in enumerate(samples):
            where = f"samples[{index}]"
            if not isinstance(sample, dict) or "seed" not in sample:
                raise ModelError(f"{where} names no seed")
            seeds.append(sample["seed"])
            points = read_points(sample, temperatures, where)
            per_temperature = {temperature: deviations(points[temperature], model.points[temperature], temperature)
                               for temperature in temperatures}
            for source in SOURCES:
                rows[source].append([per_temperature[temperature][source] for temperature in temperatures])

            base = model.points[27 if 27 in points else temperatures[0]].divider
            divider = points[27 if 27 in points else temperatures[0]].divider
            values = (divider.bottom, divider.upper, *divider.segments)
            nominal = (base.bottom, base.upper, *base.segments)
            pooled += [count * (value / reference - 1) ** 2 for count, value, reference in zip(units, values, nominal)]
        extra = data.get("reference_samples", [])
        if not isinstance(extra, list):
            raise ModelError("reference_samples is not a list")
        for index, sample in enumerate(extra):
            where = f"reference_samples[{index}]"
            if not isinstance(sample, dict) or "seed" not in sample:
                raise ModelError(f"{where} names no seed")
            seeds.append(sample["seed"])
            for source in REFERENCE_SOURCES:
                rows[source].append([])
            for temperature in temperatures:
                key = f"{temperature:g}"
                if key not in sample:
                    raise ModelError(f"{where} has no results at {key} C")
                found = reference_deviations(read_reference(sample[key], temperature, f"{where}.{key}"),
                                             model.points[temperature].reference, temperature)
                for source in REFERENCE_SOURCES:
                    rows[source][-1].append(found[source])
        if len(set(seeds)) != len(seeds):
            raise ModelError(f"mismatch samples repeat a seed: {seeds}")

        return cls(temperatures=temperatures,
                   sources={source: np.array(values) for source, values in rows.items()},
                   unit_sigma=math.sqrt(sum(pooled) / len(pooled)),
                   units=units, seeds=seeds)

    def sigma(self, source):
        """Spread about nominal at each temperature."""
        values = self.sources[source]
        return np.sqrt(np.mean(values ** 2, axis=0))

    def draws(self, count, seed):
        """count draws of every source, as dicts of temperature -> deviation.

        Sources measured on shared devices are drawn together: k and m share
        M3, and the comparator's offset and hysteresis share its input pair.
        """
        generator = np.random.default_rng(seed)
        width = len(self.temperatures)
        drawn = {}
        for group in GROUPS:
            values = np.hstack([self.sources[source] for source in group])
            covariance = values.T @ values / len(values)
            covariance += np.eye(len(covariance)) * 1e-9 * max(np.trace(covariance) / len(covariance), 1e-30)
            factor = np.linalg.cholesky(covariance)
            joint = generator.standard_normal((count, len(covariance))) @ factor.T
            for index, source in enumerate(group):
                drawn[source] = joint[:, index * width:(index + 1) * width]
        spreads = self.unit_sigma / np.sqrt(np.array(self.units, dtype=float))
        divider = generator.standard_normal((count, len(self.units))) * spreads

        for index in range(count):
            draw = {source: dict(zip(self.temperatures, drawn[source][index])) for source in SOURCES}
            draw["divider"] = list(divider[index])
            yield draw


# Spread against transistors

CHECK_SAMPLES = 30


def check_spread(data):
    """VREF spread of the check run on transistors, and its temperature."""
    check = data.get("check") if isinstance(data, dict) else None
    if not isinstance(check, dict) or not isinstance(check.get("samples"), list):
        raise ModelError("parameters hold no check run")
    temperature = number(check, "temperature", "check", positive=False)
    values, seeds = [], []
    for index, sample in enumerate(check["samples"]):
        where = f"check.samples[{index}]"
        if not isinstance(sample, dict) or "seed" not in sample:
            raise ModelError(f"{where} names no seed")
        seeds.append(sample["seed"])
        values.append(number(sample, "vref", where))
    if len(values) < CHECK_SAMPLES:
        raise ModelError(f"the check run holds {len(values)} samples, fewer than {CHECK_SAMPLES}")
    if len(set(seeds)) != len(seeds):
        raise ModelError(f"the check run repeats a seed: {seeds}")
    spread = float(np.std(values))
    if spread == 0:
        raise ModelError("the check run's VREF does not spread: mismatch never acted")
    return spread, temperature


def draw_vref_spread(nominal, spreads, temperature, count, seed):
    """VREF spread over the model's draws at one temperature."""
    if temperature not in nominal.points:
        raise ModelError(f"no simulated point at {temperature:g} C for the VREF spread")
    values = [nominal.perturbed(draw).vref(temperature) for draw in spreads.draws(count, seed)]
    return float(np.std(values))


# Noise

def threshold_noise(parts):
    """Supply-referred threshold noise, the root sum of squares of the blocks' parts."""
    if not parts:
        raise ModelError("no noise parts")
    total = 0.0
    for name, value in parts.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ModelError(f"noise part {name} is {value!r}")
        total += value ** 2
    return math.sqrt(total)


# Trim yield

LIMITS = (1.5795, 1.6605)


@dataclass
class Outcome:
    index: int
    code: int
    in_range: bool
    thresholds: dict    # temperature -> falling threshold at the code
    start_rising: float     # rising threshold at the start code and 27 C, V
    power_up: float = trim.POWER_UP_LEVEL

    @property
    def startable(self):
        """The first measurement powers the part up at the start code, so it must release there."""
        return self.start_rising <= self.power_up

    def margin(self, limits=LIMITS):
        """Distance to the nearer limit over all temperatures; negative outside."""
        low, high = limits
        return min(min(value - low, high - value) for value in self.thresholds.values())

    def passed(self, limits=LIMITS):
        """Judged as the trim procedure judges a part: it must release at power-up for the first
        measurement, and its thresholds at the chosen code must lie inside the limits. An end code
        that still lands inside passes, and is counted apart as out of range."""
        return self.startable and self.margin(limits) >= 0


def trim_outcome(model, index, judged=(0, 70), power_up=trim.POWER_UP_LEVEL):
    start_rising = model.rising_threshold(trim.START_CODE, trim.SEARCH_TEMPERATURE)
    result = model.trim(trim.SEARCH_TEMPERATURE)
    thresholds = {temperature: model.falling_threshold(result.code, temperature) for temperature in judged}
    return Outcome(index=index, code=result.code, in_range=result.in_range, thresholds=thresholds,
                   start_rising=start_rising, power_up=power_up)


def worst(outcomes, limits=LIMITS):
    """The outcome with the smallest margin; the first of equals."""
    outcomes = list(outcomes)
    if not outcomes:
        raise ModelError("no outcomes to judge")
    chosen = outcomes[0]
    for outcome in outcomes[1:]:
        if outcome.margin(limits) < chosen.margin(limits):
            chosen = outcome
    return chosen


def code_counts(outcomes):
    """Chosen codes of the parts that can be trimmed, the end codes among them, and the parts that
    cannot start."""
    counts = [0] * CODES
    outside = unstartable = 0
    for outcome in outcomes:
        if not outcome.startable:
            unstartable += 1
            continue
        counts[outcome.code] += 1
        outside += not outcome.in_range
    return counts, outside, unstartable
