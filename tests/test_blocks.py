import shutil
import sys
from pathlib import Path

import pytest

from sentil import blocks
from sentil.session import SimulationError

CASES = Path(__file__).parent / "cases"
REFERENCE_NODES = ["r1m1", "r0m1"]
DIVIDER_NODES = ["bottom_1", "upper_1"]


def lines(name):
    return (CASES / name).read_text().splitlines()


def reference():
    return blocks.parse_reference(lines("blocks_reference_good.log"), REFERENCE_NODES)


def mirror():
    return blocks.parse_mirror(lines("blocks_mirror_good.log"))


# Reference

def test_reference_good():
    result = reference()
    assert sorted(result) == [0, 27, 70]
    at_27 = result[27]
    assert sorted(at_27) == ["i1", "i5", "inner", "nbias", "pbias", "r1n", "r1p", "vdd", "vref"]
    assert at_27["vdd"] == [1.62, 1.70]
    assert at_27["vref"] == pytest.approx([0.300668808, 0.300665807], abs=1e-8)
    assert at_27["i1"] == pytest.approx(1.52157e-08, rel=1e-5)
    assert at_27["r1n"] == pytest.approx(0.28795035, abs=1e-8)
    assert sorted(at_27["inner"]) == sorted(REFERENCE_NODES)


def test_sample_starts_from_the_nominal_solution():
    nominal = reference()[27]
    start = blocks.reference_start(nominal, REFERENCE_NODES)
    assert start["vref"] == nominal["vref"][0]
    assert start["r1n"] == nominal["r1n"]
    assert len(start) == 5 + len(REFERENCE_NODES)
    text = blocks.reference_deck(["header.spice", "cells.spice"], REFERENCE_NODES, start)
    nodeset = [line for line in text.splitlines() if line.startswith(".nodeset")]
    assert len(nodeset) == 1
    assert f"v(vref)={nominal['vref'][0]:.10g}" in nodeset[0]
    assert f"v(xrefres.{REFERENCE_NODES[0]})=" in nodeset[0]
    assert ".nodeset" not in blocks.reference_deck(["header.spice", "cells.spice"], REFERENCE_NODES)


@pytest.mark.parametrize("name", ["blocks_reference_missing.log", "blocks_reference_garbled.log"])
def test_reference_missing_or_garbled_value_raises(name):
    with pytest.raises(SimulationError, match=r"reference at 27 C, 1.62: no value for i\(vr1\)"):
        blocks.parse_reference(lines(name), REFERENCE_NODES)


def test_reference_runaway_node_raises():
    with pytest.raises(SimulationError, match=r"v\(xrefres.r0m1\) = -33021.8 lies outside"):
        blocks.parse_reference(lines("blocks_reference_runaway.log"), REFERENCE_NODES)


def test_reference_node_not_printed_raises():
    with pytest.raises(SimulationError, match=r"no value for v\(xrefres.r1m2\)"):
        blocks.parse_reference(lines("blocks_reference_good.log"), REFERENCE_NODES + ["r1m2"])


def test_reference_dead_core_raises():
    found = lines("blocks_reference_good.log")
    index = found.index("section reference 27 1.62") + 2
    assert found[index].startswith("v(vref) = ")
    found[index] = "v(vref) = 1.2e-06"
    with pytest.raises(SimulationError, match="reference at 27 C, 1.62 V: VREF = 1.2e-06 lies outside"):
        blocks.parse_reference(found, REFERENCE_NODES)


def test_reference_at_wrong_temperature_raises():
    text = (CASES / "blocks_reference_good.log").read_text()
    with pytest.raises(SimulationError, match="ran analyses at"):
        blocks.parse_reference(text.replace("TEMP = 70.000000", "TEMP = 27.000000").splitlines(), REFERENCE_NODES)


def test_section_without_its_own_analysis_raises():
    found = lines("blocks_reference_good.log")
    second = found.index("section reference 0 1.7")
    del found[second - 1]
    with pytest.raises(SimulationError, match="section 0 1.7 follows no analysis"):
        blocks.sections(found, "reference")


# Mirror and pair

def test_mirror_good():
    result = mirror()
    assert result[27]["i4"] / result[27]["i3"] == pytest.approx(1.5, rel=1e-3)
    assert result[0]["i5"] == pytest.approx(2 * result[0]["i3"], rel=1e-2)


def test_pair_good_at_the_nominal_currents():
    currents = blocks.pair_currents(reference(), mirror())
    result = blocks.parse_pair(lines("blocks_pair_good.log"), currents)
    m1, m2 = result[27]["m1"], result[27]["m2"]
    assert m1["current"] == pytest.approx(currents[27]["m1"], rel=1e-6)
    assert m2["current"] == pytest.approx(currents[27]["m2"], rel=1e-6)
    assert m1["vgs"][0] < m1["vgs"][1] < m2["vgs"][0] < m2["vgs"][1]


def test_pair_at_other_currents_raises():
    currents = blocks.pair_currents(reference(), mirror())
    currents[70]["m2"][1] *= 1.1
    with pytest.raises(SimulationError, match="M2 at 70 C, high current: the diode carries"):
        blocks.parse_pair(lines("blocks_pair_good.log"), currents)


# Divider

def test_divider_good():
    result = blocks.parse_divider(lines("blocks_divider_good.log"), DIVIDER_NODES)
    at_27 = result[27]
    unit = at_27["segments"][0]
    assert [segment / unit for segment in at_27["segments"]] == pytest.approx([1, 2, 4, 8, 16], rel=1e-3)
    assert at_27["bottom"] / unit == pytest.approx(14, rel=1e-3)
    assert at_27["upper"] / unit == pytest.approx(46, rel=1e-3)
    assert all(0 < switch < 0.01 * unit for switch in at_27["switches"])
    assert at_27["vdd"] == 1.62


def test_divider_switch_open_raises():
    text = (CASES / "blocks_divider_good.log").read_text()
    head, tail = text.split("section divider 70 31")
    tail = tail.replace("v(xdiv.bit2_top) = 3.78", "v(xdiv.bit2_top) = 3.77")
    with pytest.raises(SimulationError, match="do not rise from vtap"):
        blocks.parse_divider((head + "section divider 70 31" + tail).splitlines(), DIVIDER_NODES)


# Comparator

def comparator_folder(folder, files=("comparator_fast", "comparator")):
    """The 27 C ramps of a tt run stand in at every temperature."""
    for name in files:
        for temperature in blocks.TEMPERATURES:
            shutil.copy(CASES / f"blocks_{name}_27.txt", folder / f"{name}_{temperature}.txt")
    return folder


def coarse(folder):
    return blocks.parse_coarse(lines("blocks_comparator_fast_good.log"), folder)


def test_fast_pass(tmp_path):
    result = coarse(comparator_folder(tmp_path))
    assert 0.2955 < result[27]["fall"] < 0.2975
    assert 0.305 < result[27]["rise"] < 0.307
    assert result[27]["vref"] == pytest.approx(0.30067, abs=1e-5)


def test_comparator_good(tmp_path):
    folder = comparator_folder(tmp_path)
    result = blocks.parse_comparator(lines("blocks_comparator_good.log"), folder, coarse(folder))
    at_27 = result[27]
    assert sorted(at_27) == ["fall", "inn", "rise", "vdd"]
    assert at_27["fall"] == pytest.approx(0.296637, abs=2e-6)
    assert at_27["rise"] == pytest.approx(0.305789, abs=2e-6)
    assert at_27["inn"] == pytest.approx(0.300671, abs=2e-6)


def test_comparator_that_never_trips_raises(tmp_path):
    folder = comparator_folder(tmp_path)
    path = folder / "comparator_fast_70.txt"
    rows = path.read_text().splitlines()
    # out held high
    flat = [rows[0]] + [" ".join(row.split()[:2] + ["1.62"] + row.split()[3:]) for row in rows[1:]]
    path.write_text("\n".join(flat) + "\n")
    with pytest.raises(SimulationError, match="fast pass at 70 C, falling: the comparator never trips"):
        coarse(folder)


def test_comparator_with_a_runaway_resistor_raises(tmp_path):
    folder = comparator_folder(tmp_path)
    path = folder / "comparator_fast_27.txt"
    rows = path.read_text().splitlines()
    # VREF thrown to -1.1 kV from the middle of the run on, as a runaway res_xhigh_po body does
    middle = len(rows) // 2
    broken = rows[:middle] + [" ".join(row.split()[:3] + ["-1125.55"]) for row in rows[middle:]]
    path.write_text("\n".join(broken) + "\n")
    with pytest.raises(SimulationError, match="fast pass at 27 C: VREF reaches -1126 V .* the resistor model ran away"):
        coarse(folder)


def test_comparator_garbled_wave_raises(tmp_path):
    folder = comparator_folder(tmp_path)
    path = folder / "comparator_0.txt"
    rows = path.read_text().splitlines()
    rows[5] = rows[5].replace("e-01", "e-0#", 1)
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(SimulationError, match="garbled row"):
        blocks.parse_comparator(lines("blocks_comparator_good.log"), folder, coarse(folder))


def test_comparator_short_wave_raises(tmp_path):
    folder = comparator_folder(tmp_path)
    path = folder / "comparator_27.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-20]) + "\n")
    with pytest.raises(SimulationError, match="before the run's end"):
        blocks.parse_comparator(lines("blocks_comparator_good.log"), folder, coarse(folder))


def test_comparator_trip_outside_its_window_raises(tmp_path):
    folder = comparator_folder(tmp_path)
    plan = coarse(folder)
    corners = blocks.fine_plan(plan)[27]
    path = folder / "comparator_27.txt"
    rows = path.read_text().splitlines()

    # out low from halfway along the fast approach, ahead of the slow window
    early = 0.5 * (corners[1][0] + corners[2][0])
    for index, row in enumerate(rows[1:], start=1):
        fields = row.split()
        if early <= float(fields[0]) <= corners[5][0]:
            fields[2] = "0.0"
            rows[index] = " ".join(fields)
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(SimulationError, match="comparator at 27 C: out trips at .* outside the slow window"):
        blocks.parse_comparator(lines("blocks_comparator_good.log"), folder, plan)


def test_comparator_without_ramps_raises(tmp_path):
    folder = comparator_folder(tmp_path, files=("comparator_fast",))
    with pytest.raises(SimulationError, match="cannot read"):
        blocks.parse_comparator(lines("blocks_comparator_good.log"), folder, coarse(folder))


# Headers and runs

def test_sample_header():
    text = blocks.sample_header((CASES / "blocks_header.spice").read_text(), 5)
    assert ".param MC_MM_SWITCH=1\n" in text
    assert ".option seed=5 method=gear" in text
    assert "MC_MM_SWITCH=0" not in text


@pytest.mark.parametrize("old, new, message", [
    (".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1", "MC_MM_SWITCH=0"),
    (".option seed=1 ", ".option ", "seed=N"),
])
def test_sample_header_without_its_lines_raises(old, new, message):
    text = (CASES / "blocks_header.spice").read_text().replace(old, new)
    with pytest.raises(SimulationError, match=message):
        blocks.sample_header(text, 5)


def test_failed_program_raises(tmp_path):
    runner = blocks.Runner(tmp_path, program=sys.executable)
    with pytest.raises(SimulationError, match="ended with code"):
        runner.run("deck", "* deck\n.end\n")
    assert (tmp_path / ".spiceinit").read_text().count("set num_threads=1") == 1


def test_missing_program_raises(tmp_path):
    with pytest.raises(SimulationError, match="cannot start"):
        blocks.Runner(tmp_path, program=str(tmp_path / "no_ngspice")).run("deck", "* deck\n.end\n")
