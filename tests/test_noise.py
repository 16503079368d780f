import math
from pathlib import Path

import pytest

from sentil import noise

CASES = Path(__file__).parent / "cases"
CELLS = (CASES / "noise_cells.spice").read_text()
TOP = (CASES / "noise_top.spice").read_text()
EXTRACTED = (CASES / "noise_extracted.spice").read_text()
VALUES = {("string", "xr_1"): 515981.6534, ("string", "xr_2"): 232054.25}
EXTRACTED_VALUES = {("string", "x0"): 515981.6534, ("string", "x2"): 232054.25}


def substrate_capacitor(name, node, length):
    """The line that stands for one end of a resistor body's capacitance to its substrate."""
    return (f"{name} {node} vss sky130_fd_pr__model__parasitic__cap_p2ps w={{0.35-0.056+2*sw_polycd}} "
            f"l={{{length}+2.08}} m=0.5")


# Linear copy of the kit resistors

def test_resistors_found_with_their_continuations():
    assert noise.kit_resistors(CELLS) == [("string", "xr_1", "top", "middle", "vss", "0.35", "70", "rend1"),
                                          ("string", "xr_2", "middle", "tap", "vss", "0.35", "31.5", "rend1")]


def test_a_resistor_becomes_a_linear_one_of_its_value():
    out = noise.linearize(CELLS, VALUES).splitlines()
    assert "rxr_1 top middle 515981.6534" in out
    assert "rxr_2 middle tap 232054.25" in out
    assert substrate_capacitor("xxr_1_c0", "top", "70") in out
    assert substrate_capacitor("xxr_2_c1", "tap", "31.5") in out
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


# Fixed-width cells, as Magic extracts the resistors

def test_extracted_resistors_found_with_their_width_and_head():
    resistors = noise.kit_resistors(EXTRACTED)
    assert resistors == [("string", "x0", "top", "net_16_825_76_27", "vss", "0.35", "70", "x0.rend1"),
                         ("string", "x1", "vss", "vss", "vss", "0.35", "70", "x0.rend1"),
                         ("string", "x2", "net_16_825_76_27", "tap", "vss", "0.35", "31.5", "x0.rend1")]
    assert [resistor.shorted for resistor in resistors] == [False, True, False]


def test_an_extracted_resistor_becomes_a_linear_one_and_the_dummy_goes():
    out = noise.linearize(EXTRACTED, EXTRACTED_VALUES).splitlines()
    assert "rX0 top net_16_825_76_27 515981.6534" in out
    assert "rX2 net_16_825_76_27 tap 232054.25" in out
    assert substrate_capacitor("xX2_c1", "tap", "31.5") in out
    assert "* X1 has both ends on vss: no current, no noise" in out
    assert not any(line.startswith(("rX1", "xX1")) for line in out)
    assert not any("res_xhigh_po" in line for line in out if not line.startswith("*"))


def test_a_unit_shorted_off_its_substrate_keeps_its_capacitors():
    out = noise.linearize(EXTRACTED.replace("X1 vss vss vss", "X1 top top vss"), EXTRACTED_VALUES).splitlines()
    assert not any(line.startswith("rX1") for line in out)
    assert substrate_capacitor("xX1_c0", "top", "70") in out


def test_a_value_for_the_dummy_fails():
    with pytest.raises(noise.NoiseError, match="x1 in string has both ends on vss"):
        noise.linearize(EXTRACTED, {**EXTRACTED_VALUES, ("string", "x1"): 5e5})


@pytest.mark.parametrize("old, new, message", [
    ("X0 top net_16_825_76_27 vss sky130_fd_pr__res_xhigh_po_0p35 l=70",
     "X0 top net_16_825_76_27 vss sky130_fd_pr__res_xhigh_po_0p35 l=70 w=0.35", "sets w on"),
    ("X0 top net_16_825_76_27 vss sky130_fd_pr__res_xhigh_po_0p35 l=70",
     "X0 top net_16_825_76_27 vss sky130_fd_pr__res_xhigh_po_0p35 l=70 mult=2", "sets mult"),
    ("X0 top net_16_825_76_27 vss sky130_fd_pr__res_xhigh_po_0p35 l=70",
     "X0 top net_16_825_76_27 vss sky130_fd_pr__res_xhigh_po_0p35", "gives no w or no l"),
    ("X0 top net_16_825_76_27 vss", "X0 top vss", "has 2 nodes"),
    ("X0 top net_16_825_76_27 vss sky130_fd_pr__res_xhigh_po_0p35",
     "X0 top net_16_825_76_27 vss sky130_fd_pr__res_xhigh_po_035", "no form of sky130_fd_pr__res_xhigh_po"),
])
def test_a_garbled_fixed_width_cell_fails(old, new, message):
    assert old in EXTRACTED
    with pytest.raises(noise.NoiseError, match=message):
        noise.kit_resistors(EXTRACTED.replace(old, new, 1))


def test_a_block_that_lost_its_resistors_fails():
    lost = EXTRACTED.replace("sky130_fd_pr__res_xhigh_po_0p35", "sky130_fd_pr__res_high_po_0p35")
    with pytest.raises(noise.NoiseError, match="string holds no sky130_fd_pr__res_xhigh_po .* against 2"):
        noise.check_against_schematics(noise.kit_resistors(lost), {"string": CELLS})


def test_a_block_left_with_its_dummy_only_fails():
    dummy = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith(("X0 ", "X2 ")))
    with pytest.raises(noise.NoiseError, match="string holds no"):
        noise.check_against_schematics(noise.kit_resistors(dummy), {"string": CELLS})


def test_extracted_resistors_stand_for_the_schematic():
    noise.check_against_schematics(noise.kit_resistors(EXTRACTED), {"string": CELLS, "sentil_comparator": CELLS})


def test_extracted_probes_reach_into_the_fixed_width_cell():
    assert noise.resistor_probes(noise.kit_resistors(EXTRACTED), noise.Hierarchy(EXTRACTED, TOP)) == [
        "print v(vdd) v(xdut.xstring.net_16_825_76_27) @r.xdut.xstring.x0.x0.rend1[i]",
        "print v(xdut.xstring.net_16_825_76_27) v(xdut.xstring.tap) @r.xdut.xstring.x2.x0.rend1[i]"]


def test_extracted_values_read_from_the_operating_point():
    probes = {"v(vdd)": 1.6, "v(xdut.xstring.net_16_825_76_27)": 0.9, "v(xdut.xstring.tap)": 0.55,
              "@r.xdut.xstring.x0.x0.rend1[i]": 1.6e-6, "@r.xdut.xstring.x2.x0.rend1[i]": 1.6e-6}
    values = noise.operating_values(probes, noise.kit_resistors(EXTRACTED), noise.Hierarchy(EXTRACTED, TOP), 1.6)
    assert values == pytest.approx({("string", "x0"): 0.7 / 1.6e-6, ("string", "x2"): 0.35 / 1.6e-6})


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
    with pytest.raises(noise.NoiseError, match="0 pfets in sentil_comparator have the gate on stage2"):
        noise.hold_steering(CELLS.replace("drain_n stage2 hyst", "drain_n out hyst"), {"stage2": 0.0, "out": 0.0})


def test_steering_switches_found_by_their_terminals_in_both_forms():
    assert noise.steering_switches(CELLS) == {"stage2": "xm_hold_n", "out": "xm_hold_p"}
    assert noise.steering_switches(EXTRACTED) == {"stage2": "x3", "out": "x1"}


def test_extracted_steering_gates_held_on_sources():
    out = noise.hold_steering(EXTRACTED, {"stage2": 4.2e-4, "out": -8.8e-6}).splitlines()
    sizes = "ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1"
    assert f"X3 hyst held_stage2 drain_n vdd sky130_fd_pr__pfet_01v8_lvt {sizes}" in out
    assert f"X1 drain_p held_out hyst vdd sky130_fd_pr__pfet_01v8_lvt {sizes}" in out
    assert f"X2 out stage2 pullup vdd sky130_fd_pr__pfet_01v8 {sizes}" in out
    ends = out.index(".ends sentil_comparator")
    assert out[ends - 2:ends] == ["vheld_stage2 held_stage2 vss dc 0.00042", "vheld_out held_out vdd dc -8.8e-06"]


@pytest.mark.parametrize("old, new, message", [
    ("X3 hyst stage2 drain_n", "X3 tail stage2 drain_n", "0 pfets in sentil_comparator have the gate on stage2"),
    ("X3 hyst stage2 drain_n vdd sky130_fd_pr__pfet_01v8_lvt", "X3 hyst stage2 drain_n vss sky130_fd_pr__nfet_01v8",
     "0 pfets in sentil_comparator have the gate on stage2"),
    ("X4 stage2", "X5 drain_n stage2 hyst vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1\nX4 stage2",
     r"2 pfets in sentil_comparator have the gate on stage2 .*\(x3, x5\)"),
    ("X1 drain_p out hyst", "X1 drain_n out hyst", "x1 in sentil_comparator .* drain on drain_n, expected drain_p"),
])
def test_steering_switches_not_found_once_fail(old, new, message):
    assert old in EXTRACTED
    with pytest.raises(noise.NoiseError, match=message):
        noise.steering_switches(EXTRACTED.replace(old, new, 1))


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


def test_split_by_block_on_extracted_names():
    total, devices = noise.device_totals({
        "inoise_total": 5e-4,
        "inoise_total.m.xdut.xcomparator.x3.msky130_fd_pr__pfet_01v8_lvt": 3e-4,
        "inoise_total.m.xdut.xcomparator.x3.msky130_fd_pr__pfet_01v8_lvt.1overf": 2.9e-4,
        "inoise_total_r.xdut.xstring.rx0": 4e-4, "inoise_total_r.xdut.xstring.rx0_thermal": 4e-4,
        "inoise_total_r.xdut.xstring.rx2": 0.0, "inoise_total_rtrim0": 1e-6})
    assert sorted(devices) == ["m.xdut.xcomparator.x3.msky130_fd_pr__pfet_01v8_lvt", "r.xdut.xstring.rx0",
                               "r.xdut.xstring.rx2", "rtrim0"]
    blocks = noise.split_by_block(devices, noise.Hierarchy(EXTRACTED, TOP))
    assert blocks == pytest.approx({"sentil_comparator": 3e-4, "string": 4e-4, None: 1e-6})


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
