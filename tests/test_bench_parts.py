from sentil import bench


def write(folder, name, cells):
    path = folder / name
    path.write_text("".join(f".subckt {cell} a b\n.ends {cell}\n" for cell in cells))
    return path


def test_leaves_only_get_the_top_level_and_the_other_blocks(tmp_path):
    netlist = write(tmp_path, "cells.spice", ["sentil_core", "sentil_driver"])
    found = bench.schematics_missing(netlist)
    assert found[0] == bench.TOP_LEVEL
    assert [path.stem for path in found[1:]] == ["sentil_refres", "sentil_divider", "sentil_comparator"]


def test_every_leaf_given_leaves_the_top_level_alone(tmp_path):
    netlist = write(tmp_path, "cells.spice", bench.BLOCKS)
    assert bench.schematics_missing(netlist) == [bench.TOP_LEVEL]


def test_flat_macro_gets_nothing(tmp_path):
    # a second sentil would only be ignored by ngspice, with a warning that stops the session
    netlist = write(tmp_path, "cells.spice", ["sentil"])
    assert bench.schematics_missing(netlist) == []


# Divider tap beyond the rails

def wave(tap, supply=1.8):
    import numpy as np
    return {"v(xdut.vtap)": np.array(tap), "v(vdd)": np.full(len(tap), supply)}


def test_tap_inside_the_rails_is_no_runaway():
    assert not bench.ran_away(wave([0.0, 0.3, 0.33, 1.8]))


def test_tap_below_ground_is_a_runaway():
    assert bench.ran_away(wave([0.3, -0.887, 0.3]))


def test_tap_above_the_supply_is_a_runaway():
    assert bench.ran_away(wave([0.3, 1.9, 0.3]))


def test_wider_margin_takes_a_tap_carried_below_ground_by_a_fast_supply_edge():
    tap = wave([0.3, -0.13, 0.0])
    assert bench.ran_away(tap)
    assert not bench.ran_away(tap, margin=0.3)
    assert bench.ran_away(wave([0.3, -0.887, 0.3]), margin=0.3)
