import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("trim_yield", ROOT / "benches" / "trim_yield.py")
trim_yield = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_yield)


def parameters(folder, corner, text=None):
    (folder / corner).mkdir(parents=True)
    data = json.loads((CASES / "model_parameters.json").read_text())
    data["corner"] = corner
    (folder / corner / "parameters.json").write_text(text if text is not None else json.dumps(data))


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        trim_yield.load(tmp_path, "tt")


def test_garbled_parameters_fail(tmp_path):
    parameters(tmp_path, "tt", text="{corner: tt")
    with pytest.raises(SystemExit, match="not JSON"):
        trim_yield.load(tmp_path, "tt")


def test_wrong_corner_fails(tmp_path):
    parameters(tmp_path, "ss_cold")
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "parameters.json").write_text((tmp_path / "ss_cold" / "parameters.json").read_text())
    with pytest.raises(SystemExit, match="not tt"):
        trim_yield.load(tmp_path, "tt")


def test_short_record(tmp_path):
    parameters(tmp_path, "tt")
    data = trim_yield.load(tmp_path, "tt")
    result = trim_yield.summary("tt", data, 1, *trim_yield.run_corner(data, 50, 1))
    assert result["draws"] == 50
    assert sum(result["counts"]) + result["unstartable"] == 50
    assert 0 <= result["passed"] <= 50
    assert result["lowest"] <= result["highest"]
    assert result["worst"].margin() == min(outcome_margin for outcome_margin in
                                           [min(min(v - 1.5795, 1.6605 - v) for v in row)
                                            for row in result["thresholds"]])
