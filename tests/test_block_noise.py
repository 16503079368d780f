import math

import pytest

from sentil import block_noise
from sentil.block_noise import Placement
from sentil.model import Comparator, Point, threshold_noise
from sentil.noise import NoiseError
from sentil.session import SimulationError
from test_model import divider, reference

CELLS = """
.subckt sentil_refres r1p r1n vref vss
xr1 r1p mid vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
xr2 mid r1n vss sky130_fd_pr__res_xhigh_po w=0.35 l=70
.ends sentil_refres
"""


# Net names as the block decks place the cells

def test_placement_maps_ports_and_inner_nets():
    placement = Placement(CELLS, {"sentil_refres": ("xrefres", "r1p r1n vref vss")})
    assert placement.net("sentil_refres", "r1n") == "r1n"
    assert placement.net("sentil_refres", "mid") == "xrefres.mid"
    assert placement.path("sentil_refres", "xr2") == "xrefres.xr2"


def test_placement_port_order_kept():
    # the deck names the ports in another order than the subcircuit: each must land on its own
    placement = Placement(CELLS, {"sentil_refres": ("xrefres", "a b c d")})
    assert [placement.net("sentil_refres", port) for port in ("r1p", "r1n", "vref", "vss")] == ["a", "b", "c", "d"]


def test_placement_refuses_wrong_port_count():
    with pytest.raises(NoiseError, match="3 nodes"):
        Placement(CELLS, {"sentil_refres": ("xrefres", "r1p r1n vss")})


def test_placement_refuses_missing_cell():
    with pytest.raises(NoiseError, match="no sentil_divider"):
        Placement(CELLS, {"sentil_divider": ("xdivider", "vdd vss")})


# Printed totals

def test_integrated_takes_the_named_total():
    values = {"reference_output": 2.0e-4, "divider_output": 2.0e-5}
    assert block_noise.integrated(values, "divider_output", "a run") == 2.0e-5
    assert block_noise.integrated(values, "reference_output", "a run") == 2.0e-4


@pytest.mark.parametrize("value", [0.0, -1e-6, math.nan])
def test_integrated_refuses_a_total_that_is_no_noise(value):
    with pytest.raises(NoiseError):
        block_noise.integrated({"reference_output": value}, "reference_output", "a run")


def test_integrated_refuses_a_missing_total():
    with pytest.raises(NoiseError, match="printed no value"):
        block_noise.integrated({"divider_output": 1e-5}, "reference_output", "a run")


def test_second_noise_run_reads_its_own_plot():
    first = block_noise.noise_steps("vref", "vsupply", "reference")
    second = block_noise.noise_steps("vtap", "vsupply", "divider", run=2)
    assert "setplot noise2" in first and "setplot noise4" in second


# Supply-referred figure

def test_supply_referred_known_answer():
    # 0.2 mV at vref and 50 uV at the comparator's input, times a gain of 5: 1.0 and 0.25 mV,
    # 1.0308 mV together
    referred = block_noise.supply_referred({"reference": 2e-4, "comparator": 5e-5}, 5.0)
    assert referred == pytest.approx({"reference": 1e-3, "comparator": 2.5e-4})
    assert threshold_noise(referred) == pytest.approx(1.030776e-3, rel=1e-6)


@pytest.mark.parametrize("gain", [0.0, -5.0, math.inf, True, "5"])
def test_supply_referred_refuses_a_bad_gain(gain):
    with pytest.raises(SimulationError):
        block_noise.supply_referred({"reference": 2e-4}, gain)


def test_noise_gain_known_answer():
    # gain 6.5 at code 0; a line slope of 0.01 raises it to 6.5 / (1 - 0.065)
    flat, _ = reference()
    sloped, _ = reference(line=0.01)
    comparator = Comparator(offset=0.0, hysteresis=0.0)
    assert Point(27, flat, divider(), comparator).noise_gain(0) == pytest.approx(6.5, rel=1e-12)
    assert Point(27, sloped, divider(), comparator).noise_gain(0) == pytest.approx(6.951872, rel=1e-6)
