import shutil
from pathlib import Path

import pytest

from sentil.session import (Session, SimulationError, analysis_temperatures, check_lines, check_temperature,
                            parse_values)
from sentil.waveform import read_wrdata

CASES = Path(__file__).parent / "cases"
FAKE = str(CASES / "fake_ngspice.py")


@pytest.fixture
def fake(monkeypatch, tmp_path):
    def start(mode):
        monkeypatch.setenv("FAKE_NGSPICE_MODE", mode)
        return Session(tmp_path / "fake.log", cwd=str(tmp_path), program=FAKE)
    return start


def test_error_line_raises():
    with pytest.raises(SimulationError, match="unknown subckt"):
        check_lines(["Circuit: * deck", "Error: unknown subckt: xdut"], "source deck.cir")


def test_missing_value_raises():
    with pytest.raises(SimulationError, match="no value"):
        parse_values(["v(out) = 0.9", "v(in) = ?"], ["v(out)", "v(in)"])


def test_temperature_lines():
    lines = ["Doing analysis at TEMP = 70.000000 and TNOM = 27.000000"]
    assert analysis_temperatures(lines) == [70.0]
    check_temperature(lines, 70)
    with pytest.raises(SimulationError, match="ran at 70"):
        check_temperature(lines, 0)
    with pytest.raises(SimulationError, match="no analysis temperature"):
        check_temperature(["No. of Data Rows : 5"], 27)


def test_fake_good_session(fake):
    with fake("good") as session:
        session.transient(1e-6, 1e-4, 70)
        assert session.value("v(out)") == pytest.approx(0.9)


def test_dead_ngspice_raises(fake):
    with pytest.raises(SimulationError):
        fake("dead")


@pytest.mark.parametrize("mode, message", [
    ("error", "unknown subckt"),
    ("crash", "ended before"),
    ("stuck_temp", "ran at 27"),
    ("no_temp", "no analysis temperature"),
])
def test_bad_transient_raises(fake, mode, message):
    with fake(mode) as session:
        with pytest.raises(SimulationError, match=message):
            session.transient(1e-6, 1e-4, 70)


def test_garbled_print_raises(fake):
    with fake("garbled") as session:
        with pytest.raises(SimulationError, match="no value"):
            session.value("v(out)")


def test_unknown_command_is_refused(fake):
    with fake("good") as session:
        with pytest.raises(SimulationError, match="not one a session sends"):
            session.run("shell rm -rf /")


def test_missing_program_raises(tmp_path):
    with pytest.raises(SimulationError, match="cannot start"):
        Session(tmp_path / "none.log", program=str(tmp_path / "no_such_ngspice"))


def test_real_ngspice_changes_parameter_and_temperature(tmp_path):
    # A missing ngspice fails here rather than skipping
    assert shutil.which("ngspice"), "ngspice is not on the path"
    shutil.copy(CASES / "divider.cir", tmp_path)
    with Session(tmp_path / "divider.log", cwd=str(tmp_path)) as session:
        session.run("source divider.cir")
        session.alter({"ratio": 0.25})
        session.run("reset")
        session.transient(1e-7, 2e-6, 70)
        session.run("wrdata divider.txt v(in) v(out)")

        # reset puts back the deck's temperature, which a bare tran must not hide
        session.run("reset")
        with pytest.raises(SimulationError, match="ran at 27"):
            check_temperature(session.run("tran 1e-07 2e-06 0 1e-07 uic"), 70)
    wave = read_wrdata(tmp_path / "divider.txt", ["v(in)", "v(out)"], stop=2e-6)
    assert wave["v(out)"][-1] == pytest.approx(0.25, rel=1e-6)
