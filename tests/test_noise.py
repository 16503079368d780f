import math
from pathlib import Path

import pytest

from sentil import noise

CASES = Path(__file__).parent / "cases"
CELLS = (CASES / "noise_cells.spice").read_text()
TOP = (CASES / "noise_top.spice").read_text()
VALUES = {("string", "xr_1"): 515981.6534, ("string", "xr_2"): 232054.25}


# Linear copy of the kit resistors

def test_resistors_found_with_their_continuations():
    assert noise.kit_resistors(CELLS) == [("string", "xr_1", "top", "middle", "vss", "0.35", "70"),
                                          ("string", "xr_2", "middle", "tap", "vss", "0.35", "31.5")]


def test_a_resistor_becomes_a_linear_one_of_its_value():
    out = noise.linearize(CELLS, VALUES).splitlines()
    assert "rxr_1 top middle 515981.6534" in out
    assert "rxr_2 middle tap 232054.25" in out
    assert ("xxr_1_c0 top vss sky130_fd_pr__model__parasitic__cap_p2ps w={0.35-0.056+2*sw_polycd} "
            "l={70+2.08} m=0.5") in out
    assert ("xxr_2_c1 tap vss sky130_fd_pr__model__parasitic__cap_p2ps w={0.35-0.056+2*sw_polycd} "
            "l={31.5+2.08} m=0.5") in out
    assert not any(noise.KIT_RESISTOR in line for line in out if not line.startswith("*"))
    assert not any(line.startswith("+") for line in out)


def test_other_lines_are_untouched():
    kept = [line for line in CELLS.splitlines() if not line.startswith(("xr_", "+"))]
    out = [line for line in noise.linearize(CELLS, VALUES).splitlines()
           if not line.startswith(("rxr_", "xxr_", "* xr_"))]
    assert out == kept


def test_an_instance_without_a_value_fails():
    with pytest.raises(noise.NoiseError, match="no operating-point value for xr_2 in string"):
        noise.linearize(CELLS, {("string", "xr_1"): 5e5})


@pytest.mark.parametrize("value", [0.0, -5e5, float("nan"), float("inf"), None, True])
def test_a_value_that_is_no_resistance_fails(value):
    with pytest.raises(noise.NoiseError, match="operating-point value of xr_1"):
        noise.linearize(CELLS, {**VALUES, ("string", "xr_1"): value})


def test_a_value_for_a_missing_instance_fails():
    with pytest.raises(noise.NoiseError, match="xr_3 in string"):
        noise.linearize(CELLS, {**VALUES, ("string", "xr_3"): 5e5})


def test_a_multiplied_unit_is_refused():
    with pytest.raises(noise.NoiseError, match="sets mult"):
        noise.kit_resistors((CASES / "noise_unit_with_mult.spice").read_text())


# Held steering gates

def test_steering_gates_held_on_sources():
    out = noise.hold_steering(CELLS, {"stage2": 4.2e-4, "out": -8.8e-6}).splitlines()
    sizes = "w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42"
    assert f"xm_hold_n drain_n held_stage2 hyst vdd sky130_fd_pr__pfet_01v8_lvt {sizes}" in out
    assert f"xm_hold_p drain_p held_out hyst vdd sky130_fd_pr__pfet_01v8_lvt {sizes}" in out
    ends = out.index(".ends sentil_comparator")
    assert out[ends - 2:ends] == ["vheld_stage2 held_stage2 vss dc 0.00042", "vheld_out held_out vdd dc -8.8e-06"]
    assert "xm_stage2 stage2 drain_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42" in out
    added = set(out[ends - 3:ends])
    assert [line for line in out if "xm_hold" not in line and line not in added] == \
        [line for line in CELLS.splitlines() if "xm_hold" not in line]


def test_a_steering_gate_on_another_net_fails():
    with pytest.raises(noise.NoiseError, match="expected stage2"):
        noise.hold_steering(CELLS.replace("drain_n stage2 hyst", "drain_n out hyst"), {"stage2": 0.0, "out": 0.0})


def test_a_missing_held_level_fails():
    with pytest.raises(noise.NoiseError, match="no held level for out"):
        noise.hold_steering(CELLS, {"stage2": 0.0})


# Net names and operating points

def test_nets_named_as_ngspice_names_them():
    hierarchy = noise.Hierarchy(CELLS, TOP)
    assert hierarchy.net("string", "middle") == "xdut.xstring.middle"
    assert hierarchy.net("string", "bottom") == "xdut.vtap"
    assert hierarchy.net("string", "vss") == "vss"
    assert hierarchy.net("string", "gate") == "trim0"
    assert hierarchy.net("string", "top") == "vdd"
    assert hierarchy.net("sentil_comparator", "out") == "xdut.cmp"
    assert hierarchy.path("string", "xr_1") == "xdut.xstring.xr_1"


def probes(middle=0.9, current=1.6e-6):
    return {"v(vdd)": 1.6, "v(xdut.xstring.middle)": middle, "v(xdut.xstring.tap)": middle - 0.35,
            "@r.xdut.xstring.xr_1.rend1[i]": current, "@r.xdut.xstring.xr_2.rend1[i]": current}


def test_values_read_from_the_operating_point():
    values = noise.operating_values(probes(), noise.kit_resistors(CELLS), noise.Hierarchy(CELLS, TOP), 1.6)
    assert values[("string", "xr_1")] == pytest.approx(0.7 / 1.6e-6)
    assert values[("string", "xr_2")] == pytest.approx(0.35 / 1.6e-6)


def test_a_terminal_beyond_the_supply_fails():
    with pytest.raises(noise.NoiseError, match="false operating point"):
        noise.operating_values(probes(middle=312.0), noise.kit_resistors(CELLS), noise.Hierarchy(CELLS, TOP), 1.6)


def test_a_value_far_from_the_kit_fails():
    with pytest.raises(noise.NoiseError, match="xr_1 in string reads"):
        noise.operating_values(probes(current=1e-7), noise.kit_resistors(CELLS), noise.Hierarchy(CELLS, TOP), 1.6)


def test_a_missing_probe_fails():
    values = probes()
    del values["@r.xdut.xstring.xr_2.rend1[i]"]
    with pytest.raises(noise.NoiseError, match="printed no value"):
        noise.operating_values(values, noise.kit_resistors(CELLS), noise.Hierarchy(CELLS, TOP), 1.6)


# Sweep and gain peak

def test_gain_peak_of_the_sweep():
    supply, columns = noise.read_columns(CASES / "noise_sweep.txt", ["v(out)", "v(vref)"])
    trip, gain = noise.gain_peak(supply, columns["v(out)"])
    assert trip == pytest.approx(1.6, abs=2e-4)
    assert gain == pytest.approx(20, rel=0.05)


def test_a_peak_at_the_end_of_the_sweep_fails():
    supply, columns = noise.read_columns(CASES / "noise_sweep.txt", ["v(out)", "v(vref)"])
    keep = supply > 1.61
    with pytest.raises(noise.NoiseError, match="end of the sweep"):
        noise.gain_peak(supply[keep], columns["v(out)"][keep])


def test_a_garbled_sweep_fails():
    with pytest.raises(noise.NoiseError, match="garbled"):
        noise.read_columns(CASES / "noise_sweep_garbled.txt", ["v(out)", "v(vref)"])


def test_a_sweep_of_other_columns_fails():
    with pytest.raises(noise.NoiseError, match="columns"):
        noise.read_columns(CASES / "noise_sweep.txt", ["v(drain_n)", "v(vref)"])


# Noise split

def test_devices_without_their_generators():
    total, devices = noise.device_totals(noise.printed((CASES / "noise_noise2.txt").read_text()))
    assert total == 5e-4
    assert devices == {"m.xdut.xcomparator.xm_hold_n.msky130_fd_pr__pfet_01v8_lvt": 3e-4,
                       "r.xdut.xstring.rxr_1": 4e-4, "rtrim0": 1e-6}


def test_split_by_block_adds_up_to_the_total():
    total, devices = noise.device_totals(noise.printed((CASES / "noise_noise2.txt").read_text()))
    blocks = noise.split_by_block(devices, noise.Hierarchy(CELLS, TOP))
    assert blocks == pytest.approx({"sentil_comparator": 3e-4, "string": 4e-4, None: 1e-6})
    assert math.sqrt(sum(value ** 2 for value in blocks.values())) == pytest.approx(total, rel=1e-4)


def test_no_device_noise_fails():
    with pytest.raises(noise.NoiseError, match="no noise per device"):
        noise.device_totals({"inoise_total": 1e-3, "onoise_total": 1e-2})


# Logs

def test_klu_is_refused():
    with pytest.raises(noise.NoiseError, match="SPARSE"):
        noise.check_log((CASES / "noise_log_klu.txt").read_text(), 27.0)


def test_an_analysis_not_run_fails():
    with pytest.raises(noise.SimulationError):
        noise.check_log((CASES / "noise_log_not_run.txt").read_text(), 27.0)


def test_a_log_at_another_temperature_fails():
    with pytest.raises(noise.SimulationError, match="wanted 70"):
        noise.check_log((CASES / "noise_noise2.txt").read_text(), 70.0)


@pytest.mark.parametrize("vref", [0.0, 0.26, 0.34, float("nan")])
def test_a_dead_core_gives_no_figure(vref):
    with pytest.raises(noise.NoiseError, match="core is not running"):
        noise.check_vref(vref, "at the trip")
