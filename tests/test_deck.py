from pathlib import Path

import pytest

from sentil import deck

CASES = Path(__file__).parent / "cases"


def test_code_bits_are_lsb_first():
    assert deck.code_bits(0) == [0, 0, 0, 0, 0]
    assert deck.code_bits(19) == [1, 1, 0, 0, 1]
    assert deck.code_params(16) == {"b0": 0, "b1": 0, "b2": 0, "b3": 0, "b4": 1}


@pytest.mark.parametrize("code", [-1, 32, 3.0, True, "5"])
def test_bad_code_is_refused(code):
    with pytest.raises(ValueError):
        deck.code_bits(code)


def test_supply_corners_pad_past_the_end():
    params = deck.supply_params([(0, 0), (2e-5, 1.8), (4e-4, 1.8)], 5)
    assert [params[f"st{index}"] for index in range(5)] == pytest.approx([0, 2e-5, 4e-4, 4.01e-4, 4.02e-4])
    assert [params[f"sv{index}"] for index in range(5)] == [0, 1.8, 1.8, 1.8, 1.8]


@pytest.mark.parametrize("corners", [
    [(0, 0)],
    [(1e-6, 0), (2e-6, 1.8)],
    [(0, 0), (2e-6, 1.8), (2e-6, 1.7)],
    [(0, 0)] + [(index * 1e-6, 1.8) for index in range(1, 6)],
])
def test_bad_supply_corners_are_refused(corners):
    with pytest.raises(ValueError):
        deck.supply_params(corners, 5)


def test_deck_takes_every_stimulus_from_parameters():
    text = deck.deck_text(["header.sp", "cells.sp"], 4, code=5, ripple=True)
    assert ".param b0=1" in text and ".param b2=1" in text and ".param b4=0" in text
    assert "pwl({st0} {sv0} {st1} {sv1} {st2} {sv2} {st3} {sv3})" in text
    assert "pulse(0 {ripple_high} {ripple_start}" in text
    assert "xdut vdd 0 trim0 trim1 trim2 trim3 trim4 rst_n sentil" in text
    assert text.index(".include header.sp") < text.index(".include cells.sp")


def test_buffer_is_taken_from_the_library():
    text = deck.extract_subckt(CASES / "cell_library.spice", "sky130_fd_sc_hd__buf_2")
    assert text.startswith(".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X")
    assert text.rstrip().endswith(".ends")
    assert "inv_1" not in text


def test_missing_cell_or_library_raises():
    with pytest.raises(ValueError, match="not found"):
        deck.extract_subckt(CASES / "cell_library.spice", "sky130_fd_sc_hd__buf_4")
    with pytest.raises(ValueError, match="cannot read"):
        deck.extract_subckt(CASES / "no_library.spice", "sky130_fd_sc_hd__buf_2")


def test_netlist_that_holds_the_buffer_is_seen():
    assert deck.defines_subckt(CASES / "cell_library.spice", "sky130_fd_sc_hd__buf_2")
    assert not deck.defines_subckt(CASES / "cell_library.spice", "sky130_fd_sc_hd__buf_4")
