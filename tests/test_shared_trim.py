import pytest

from sentil import bench, trim

HEADER = """* tt temp={temp} sample 3
.param MC_MM_SWITCH=1
.option seed={seed} method=gear
.temp {temp}
.param vdd=1.8
"""


def environment(tmp_path, temp, seed=3, netlist_text=".subckt sentil_core a b\n.ends\n"):
    run = tmp_path / "trim" / f"tt_temp_{temp}_sample_{seed}"
    run.mkdir(parents=True)
    header = run / "header.spice"
    header.write_text(HEADER.format(temp=temp, seed=seed))
    netlist = run / "cells.spice"
    netlist.write_text(netlist_text)
    return bench.Environment(header=header, netlist=netlist, folder=run, temperature=float(temp))


FOUND = trim.TrimResult(code=9, threshold=1.62321, measured={16: 1.7504, 10: 1.6432, 9: 1.62321})


@pytest.fixture
def searches(monkeypatch):
    calls = []

    def search(part):
        calls.append(part)
        return FOUND

    monkeypatch.setattr(bench, "trim_search", search)
    return calls


# Part names

def test_one_sample_at_two_temperatures_is_one_part(tmp_path):
    assert bench.part_key(environment(tmp_path, 0)) == bench.part_key(environment(tmp_path, 70))


def test_another_seed_is_another_part(tmp_path):
    assert bench.part_key(environment(tmp_path, 0, seed=3)) != bench.part_key(environment(tmp_path, 0, seed=4))


def test_another_netlist_is_another_part(tmp_path):
    first = environment(tmp_path, 0)
    second = environment(tmp_path, 70, netlist_text=".subckt sentil_core a b c\n.ends\n")
    assert bench.part_key(first) != bench.part_key(second)


# Search once

def test_second_temperature_reads_the_first_ones_trim(tmp_path, searches):
    first = bench.shared_trim_search(environment(tmp_path, 0), "part at 0 C")
    second = bench.shared_trim_search(environment(tmp_path, 70), "part at 70 C")
    assert searches == ["part at 0 C"]
    assert second == first == FOUND
    assert second.steps() == FOUND.steps()


def test_other_seed_searches_for_itself(tmp_path, searches):
    bench.shared_trim_search(environment(tmp_path, 0, seed=3), "seed 3")
    bench.shared_trim_search(environment(tmp_path, 0, seed=4), "seed 4")
    assert searches == ["seed 3", "seed 4"]


def test_failed_search_leaves_no_result(tmp_path, monkeypatch):
    def broken(part):
        raise trim.TrimError("no bracket")

    monkeypatch.setattr(bench, "trim_search", broken)
    with pytest.raises(trim.TrimError):
        bench.shared_trim_search(environment(tmp_path, 0), "part")
    assert not list((tmp_path / "trim" / "shared_trim").glob("*.json"))

    monkeypatch.setattr(bench, "trim_search", lambda part: FOUND)
    assert bench.shared_trim_search(environment(tmp_path, 70), "part") == FOUND
