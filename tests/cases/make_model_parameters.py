"""Writes model_parameters.json, a made-up parameter set for the model tests.

Run from this folder: python3 make_model_parameters.py. The numbers sit near
Sentil's design values but come from the laws below, not from a simulation.
"""
import json
import math
from pathlib import Path

KELVIN = 273.15
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
UNIT = 232e3


def vgs(current, slope, scale, temperature, drain_factor):
    vt = BOLTZMANN * (temperature + KELVIN) / CHARGE
    low, high = 1e-4, 1.5
    for _ in range(200):
        middle = 0.5 * (low + high)
        value = scale * math.exp(middle / (slope * vt))
        if drain_factor:
            value *= 1 - math.exp(-middle / vt)
        low, high = (middle, high) if value < current else (low, middle)
    return 0.5 * (low + high)


def blocks(temperature, shift=0.0, ratio=1.0, offset=0.0):
    scale_m1 = 2e-10 * math.exp(0.004 * (temperature - 27))
    scale_m2 = 3e-12 * math.exp(0.012 * (temperature - 27))
    currents = [10e-9, 22.5e-9]
    return {
        "reference": {"vdd": [1.62, 1.70], "vref": [0.3 + 2e-5 * (temperature - 27), 0.3008 + 2e-5 * (temperature - 27)],
                      "i1": 15e-9, "i5": 30e-9 * ratio,
                      "r1p": 0.45 + shift, "r1n": 0.28, "nbias": 0.4498 + shift, "pbias": 1.2},
        "mirror": {"i3": 15e-9, "i4": 22.5e-9 * ratio, "i5": 30e-9},
        "pair": {"m1": {"current": currents, "vgs": [vgs(c, 1.2, scale_m1, temperature, True) for c in currents]},
                 "m2": {"current": [1.5 * c for c in currents],
                        "vgs": [vgs(1.5 * c, 1.4, scale_m2, temperature, False) + shift for c in currents]}},
        "divider": {"vdd": 1.62, "bottom": 14 * UNIT * ratio, "upper": 46 * UNIT,
                    "segments": [UNIT * 2 ** bit for bit in range(5)], "switches": [3e3] * 5},
        "comparator": {"vdd": 1.62, "inn": 0.3, "fall": 0.2962 + offset, "rise": 0.3058 + offset},
    }


def record(**kwargs):
    return {f"{temperature}": blocks(temperature, **kwargs) for temperature in (0, 27, 70)}


data = {"corner": "tt", "temperatures": [0, 27, 70], "nominal": record(), "samples": []}
for seed, (shift, ratio, offset) in enumerate([(1e-3, 1.004, -5e-4), (-8e-4, 0.997, 7e-4),
                                               (4e-4, 1.002, 2e-4), (-6e-4, 0.998, -4e-4)], start=1):
    data["samples"].append({"seed": seed, **record(shift=shift, ratio=ratio, offset=offset)})

# reference samples hold the reference's runs alone
for seed, (shift, ratio) in enumerate([(5e-4, 1.001), (-3e-4, 0.999)], start=5):
    blocks_only = {key: {name: table for name, table in value.items() if name in ("reference", "mirror", "pair")}
                   for key, value in record(shift=shift, ratio=ratio).items()}
    data["reference_samples"] = data.get("reference_samples", []) + [{"seed": seed, **blocks_only}]

# check run: 32 VREF values spread by a fixed pattern of 1, 2 and 3 mV about 0.3 V
pattern = [1e-3, -2e-3, 3e-3, -1e-3, 2e-3, -3e-3, 1e-3, -1e-3]
data["check"] = {"temperature": 27, "supply": 1.62,
                 "samples": [{"seed": 101 + index, "vref": 0.3 + pattern[index % 8]} for index in range(32)]}

Path(__file__).with_name("model_parameters.json").write_text(json.dumps(data, indent=1) + "\n")
