import importlib.util
import os
import shutil
from pathlib import Path

import pytest

from sentil import resistor_tc

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
KIT = (CASES / "kit_resistor.spice").read_text()
FACTOR = "(1 + (-1.47e-3-5e-7*sw_rs)*(temper - 25) + (2.7e-6)*(temper - 25)*(temper - 25))"


def test_body_tc_read_as_the_kit_writes_it():
    subckt = resistor_tc.kit_subckt(KIT)
    assert resistor_tc.body_tc(subckt) == {"tc1": "-1.47e-3-5e-7*sw_rs", "tc2": "2.7e-6", "tnom": "25"}


def test_comments_do_not_break_continuations():
    lines = [line for line, _ in resistor_tc.logical_lines(resistor_tc.kit_subckt(KIT))]
    params = next(line for line in lines if line.startswith(".param"))
    assert "bp2 = -0.1228" in params and "rbody = {2000*leff/weff}" in params
    assert "inline comment" not in params


def test_body_value_carries_the_factor():
    subckt, _ = resistor_tc.tc_subckt(KIT, "cell__res_tc")
    assert subckt.startswith(".subckt  cell__res_tc r0 r1 sub")
    assert subckt.rstrip().endswith(".ends cell__res_tc")
    body = subckt[subckt.index("rbody t1 t2"):subckt.index(".model")]
    assert body.count("{") == body.count("}")
    assert body.rstrip().endswith(f"*{FACTOR}}}")
    assert "r = {(rbody*(1-bp2" in body and "\n+ (1+0*v(sub,r1)))*" in body

    # the heads, the models and the other resistor are left as they are
    assert "rend1 r0 t1 reshead r = {rhead}" in subckt
    assert ".model resbody r tc1 = {-1.47e-3-5e-7*sw_rs} tc2 = 2.7e-6 tnom = 25" in subckt
    assert "res_high_po" not in subckt


def test_a_kit_without_the_resistor_is_refused():
    with pytest.raises(resistor_tc.TransformError, match="0 definitions"):
        resistor_tc.tc_subckt(KIT.replace("xhigh_po", "other_po"), "cell__res_tc")


def test_instances_replaced_and_comments_kept():
    text = (CASES / "netlist_tc" / "string.spice").read_text()
    out, count = resistor_tc.replace_instances(text, "string__res_xhigh_po_tc")
    assert count == 2
    assert "xr_1 top middle vss string__res_xhigh_po_tc w=0.35 l=70" in out
    assert out.splitlines()[0] == text.splitlines()[0]


def test_a_mention_outside_an_instance_is_refused():
    with pytest.raises(resistor_tc.TransformError, match="no instance"):
        resistor_tc.replace_instances("rx a b sky130_fd_pr__res_xhigh_po\n", "tc")


def test_folder_copy_gives_each_netlist_its_own_subcircuit(tmp_path):
    counts = resistor_tc.transform_folder(CASES / "netlist_tc", tmp_path, KIT)
    assert counts == {"buffer.spice": 0, "string.spice": 2}
    assert (tmp_path / "buffer.spice").read_text() == (CASES / "netlist_tc" / "buffer.spice").read_text()
    string = (tmp_path / "string.spice").read_text()
    assert string.count(".subckt  string__res_xhigh_po_tc ") == 1


def test_hand_value_follows_the_kit_tc():
    at_tnom = resistor_tc.hand_resistance(0.35, 70, 25)
    assert at_tnom == pytest.approx(516100, rel=1e-3)
    assert resistor_tc.hand_resistance(0.35, 70, 25, body_tc=False) == at_tnom
    hot = resistor_tc.hand_resistance(0.35, 70, 70) / resistor_tc.hand_resistance(0.35, 70, 70, body_tc=False)
    assert hot == pytest.approx(1 - 2.47e-3 * 45 + 2.7e-6 * 45 ** 2, rel=1e-3)


def test_transformed_unit_follows_the_hand_value_in_ngspice(tmp_path):
    # Needs ngspice and the kit: a check that can't run fails here rather than skipping.
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit_text = (Path(pdk_root) / resistor_tc.KIT_LIBRARY).read_text()
    loader = importlib.util.spec_from_file_location("silicon_tc", ROOT / "benches" / "silicon_tc.py")
    silicon_tc = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(silicon_tc)

    rows = silicon_tc.resistor_check(kit_text, tmp_path, pdk_root)
    assert [row["temp"] for row in rows] == [0, 27, 70]
    assert all(abs(row["error"]) < 1e-4 for row in rows)
    assert rows[2]["tc"] / rows[1]["tc"] == pytest.approx(1.11, abs=0.01)
    assert rows[2]["kit"] / rows[1]["kit"] == pytest.approx(1.0, abs=1e-4)
