import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)


def test_codes_either_side():
    assert model_bench.compared_codes(15) == [11, 15, 19]


def test_codes_clamped_at_the_ends():
    assert model_bench.compared_codes(2) == [0, 2, 6]
    assert model_bench.compared_codes(30) == [26, 30, 31]
