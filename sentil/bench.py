import fcntl
import hashlib
import json
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import deck, trim
from .session import Session, SimulationError
from .waveform import crossing, read_wrdata, released_at

ROOT = Path(__file__).resolve().parent.parent
TOP_CELL = "sentil"
TOP_LEVEL = ROOT / "netlist" / "sentil.spice"
WIRE_LOAD = ROOT / "netlist" / "sentil_wire_load.spice"
BLOCKS = ("sentil_core", "sentil_refres", "sentil_divider", "sentil_comparator", "sentil_driver")

# Enough for twelve dips after a power-up
SUPPLY_CORNERS = 52
SIGNALS = ("v(vdd)", "v(rst_n)", "v(xdut.vtap)")

# A res_xhigh_po body can land in its negative-resistance region at a switching edge and stay
# there, with the divider tap held beyond a rail. Such a run is made again with a fifth of the
# step, which has not run away in any case met so far.
RAIL_MARGIN = 0.05
FINER = 5

# Threshold runs
TOP = 1.8
POWER_UP = 20e-6
FALL_START = 420e-6
FAST_SLOPE = 1e3
SLOW_SLOPE = 40.0
COARSE_SLOPE = 500.0
COARSE_BOTTOM = 1.1
FINE_STEP = 5e-6
COARSE_STEP = 10e-6

# Window edges around an expected threshold, V
GUARD = 0.005
FIRST_SPREAD = 0.025
PREDICTED_SPREAD = 0.012
TEMPERATURE_SPREAD = 0.025
RISE_SPAN = 0.12
RISE_DWELL = 40e-6
MAX_ATTEMPTS = 3


class WindowMissed(SimulationError):
    pass


@dataclass
class Environment:
    header: Path
    netlist: Path
    folder: Path
    temperature: float

    @classmethod
    def from_environ(cls, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
                   if not environ.get(name)]
        if missing:
            raise SimulationError("missing environment: " + ", ".join(missing))
        try:
            temperature = float(environ["SIGNOFF_TEMP"])
        except ValueError as error:
            raise SimulationError(f"SIGNOFF_TEMP is not a number: {environ['SIGNOFF_TEMP']!r}") from error
        return cls(header=Path(environ["SIGNOFF_HEADER"]).resolve(),
                   netlist=Path(environ["SIGNOFF_NETLIST"]).resolve(),
                   folder=Path(environ["SIGNOFF_DIR"]).resolve(),
                   temperature=temperature)


def schematics_missing(netlist):
    """The top level and the schematics of the blocks that the run's netlist leaves out.

    A drawn macro's netlist defines sentil itself, flat, and then nothing is added: ngspice would
    only warn that a second sentil is ignored.
    """
    if deck.defines_subckt(netlist, TOP_CELL):
        return []
    blocks = [ROOT / "netlist" / f"{block}.spice" for block in BLOCKS if not deck.defines_subckt(netlist, block)]
    return [TOP_LEVEL] + blocks


def check_path(path):
    if not path.is_file():
        raise SimulationError(f"{path} does not exist")
    if any(character.isspace() for character in str(path)):
        raise SimulationError(f"{path} holds white space, which an ngspice .include cannot take")
    return path


class Part:
    """One ngspice session around the bench deck of a bench.

    The deck is parsed once. Runs change code, supply and ripple by
    alterparam and reset, which keeps the mismatch draw of the first parse.
    """

    def __init__(self, environment, name, ripple=False):
        self.folder = environment.folder
        self.folder.mkdir(parents=True, exist_ok=True)
        self.name = name
        self.ripple = ripple
        self.runs = 0

        includes = [check_path(path) for path in (environment.header, environment.netlist)]
        includes += [check_path(path) for path in schematics_missing(environment.netlist)]
        includes.append(check_path(WIRE_LOAD))
        if not deck.defines_subckt(environment.netlist, deck.BUFFER_CELL):
            includes.append(check_path(Path(deck.write_buffer_cell(str(self.folder)))))
        deck_path = self.folder / f"{name}.cir"
        deck_path.write_text(deck.deck_text([str(path) for path in includes], SUPPLY_CORNERS, ripple=ripple))

        self.session = Session(self.folder / f"{name}.log", cwd=str(self.folder))
        self.session.run(f"source {deck_path.name}")

    def simulate(self, code, corners, stop, temperature, step, ripple=None, label="run", rail_margin=RAIL_MARGIN):
        params = deck.code_params(code)
        params.update(deck.supply_params(corners, SUPPLY_CORNERS))
        if ripple is not None:
            if not self.ripple:
                raise SimulationError("this deck has no ripple source")
            params.update(ripple)
        elif self.ripple:
            params.update(deck.ripple_params(0.0, 0.0, 1))
        self.session.alter(params)
        for max_step in (step, step / FINER):
            self.session.run("reset")
            self.session.transient(step, stop, temperature, max_step)

            self.runs += 1
            data_name = f"{self.name}_{self.runs:03d}_{label}.txt"
            self.session.run(f"wrdata {data_name} " + " ".join(SIGNALS))
            self.session.run("destroy all")
            wave = read_wrdata(self.folder / data_name, SIGNALS, stop=stop)
            if not ran_away(wave, rail_margin):
                return wave["time"], wave["v(vdd)"], wave["v(rst_n)"]
            print(f"{data_name}: vtap beyond the rails, running again with a maximum step of "
                  f"{step / FINER:g} s", file=sys.stderr)
        raise SimulationError(f"{label}: vtap beyond the rails even with a maximum step of {step / FINER:g} s")

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
        return False


def ran_away(wave, margin=RAIL_MARGIN):
    """The divider tap lies beyond ground or the supply by more than margin: a resistor body ran away."""
    tap, supply = wave["v(xdut.vtap)"], wave["v(vdd)"]
    return bool(((tap < -margin) | (tap > supply + margin)).any())


def power_up(top=TOP):
    return [(0.0, 0.0), (POWER_UP, top), (FALL_START, top)]


def check_released(time, supply, reset, before):
    try:
        _, at = crossing(time, supply, reset, "rise")
    except SimulationError:
        at = None
    if at is None or at >= before or not released_at(time, supply, reset, before):
        raise SimulationError(f"rst_n not released by {before * 1e6:.0f} us after a cold power-up")
    return at


class ThresholdMeter:
    """Falling and rising thresholds of one part at one temperature, on rst_n.

    The supply falls fast to just above the expected threshold, then slowly
    through a window, so the comparator delay costs under a millivolt.
    """

    def __init__(self, part, temperature, top=TOP):
        self.part = part
        self.temperature = temperature
        self.top = top
        self.falls = {}

    def expected(self, code):
        known = sorted(self.falls, key=lambda other: abs(other - code))
        if len(known) >= 2:
            low, high = sorted(known[:2])
            slope = (self.falls[high] - self.falls[low]) / (high - low)
            return self.falls[low] + slope * (code - low), PREDICTED_SPREAD
        if len(known) == 1:
            other = known[0]
            distance = abs(code - other)
            spread = max(PREDICTED_SPREAD, 0.15 * distance * abs(trim.NOMINAL_STEP))
            return self.falls[other] + trim.NOMINAL_STEP * (code - other), spread
        return None, None

    def coarse(self, code):
        fall_end = FALL_START + (self.top - COARSE_BOTTOM) / COARSE_SLOPE
        corners = power_up(self.top) + [(fall_end, COARSE_BOTTOM)]
        time, supply, reset = self.part.simulate(code, corners, fall_end, self.temperature, COARSE_STEP,
                                                 label=f"coarse_{code}")
        check_released(time, supply, reset, FALL_START)
        level, _ = crossing(time, supply, reset, "fall", after=FALL_START)
        return level

    def window_run(self, code, top, bottom, rise=False):
        """Fall from top to bottom slowly; with rise, dwell and climb back slowly."""
        slow_start = FALL_START + (self.top - top) / FAST_SLOPE
        slow_end = slow_start + (top - bottom) / SLOW_SLOPE
        corners = power_up(self.top) + [(slow_start, top), (slow_end, bottom)]
        stop = slow_end
        if rise:
            rise_start = slow_end + RISE_DWELL
            rise_top = top + RISE_SPAN
            stop = rise_start + (rise_top - bottom) / SLOW_SLOPE
            corners += [(rise_start, bottom), (stop, rise_top)]
        time, supply, reset = self.part.simulate(code, corners, stop, self.temperature, FINE_STEP,
                                                 label=f"{'both' if rise else 'fall'}_{code}")
        check_released(time, supply, reset, FALL_START)

        try:
            fall, fall_time = crossing(time, supply, reset, "fall", after=FALL_START)
        except SimulationError as error:
            raise WindowMissed(f"no falling threshold above {bottom:.4f} V at code {code}") from error
        if fall > top - GUARD or fall_time < slow_start:
            raise WindowMissed(f"falling threshold at code {code} lies above the window top {top:.4f} V")
        if not rise:
            return fall, None

        # rst_n must stay asserted through the dwell and release on the climb
        rising, rise_time = crossing(time, supply, reset, "rise", after=fall_time)
        if rise_time < rise_start:
            raise SimulationError(f"rst_n released at {rise_time * 1e6:.1f} us while the supply was still low")
        if rising <= fall:
            raise SimulationError(f"rising threshold {rising:.4f} V is not above the falling one {fall:.4f} V")
        return fall, rising

    def measure(self, code, expected=None, spread=None, rise=False):
        if expected is None:
            expected, spread = self.expected(code)
        for _ in range(MAX_ATTEMPTS):
            if expected is None:
                expected, spread = self.coarse(code), FIRST_SPREAD
            try:
                fall, rising = self.window_run(code, expected + spread + GUARD, expected - spread, rise)
            except WindowMissed as error:
                print(f"window missed, measuring coarse again: {error}", file=sys.stderr)
                expected = None
                continue
            self.falls[code] = fall
            return fall, rising
        raise SimulationError(f"falling threshold at code {code} not found in {MAX_ATTEMPTS} windows")

    def falling(self, code):
        return self.measure(code)[0]


def trim_search(part):
    """One-point trim at 27 C on the whole part, powered up to the top of the supply range."""
    meter = ThresholdMeter(part, trim.SEARCH_TEMPERATURE, top=trim.POWER_UP_LEVEL)
    return trim.search(meter.falling)


def part_key(environment):
    """A name for the part that a run simulates, the same at every temperature it is judged at.

    The runs of one mismatch sample at 0 and 70 C differ only in the header's title and .temp
    lines, so those are left out.
    """
    digest = hashlib.sha256()
    for line in environment.header.read_text().splitlines()[1:]:
        if not line.strip().lower().startswith(".temp"):
            digest.update(line.encode() + b"\n")
    digest.update(environment.netlist.read_bytes())
    return digest.hexdigest()[:32]


def shared_trim_search(environment, part):
    """The 27 C trim of a part, searched once for all the runs that judge it at other temperatures.

    A production part is trimmed once and then tested hot and cold, and so is a mismatch sample
    here: the first of its runs takes the lock, searches and writes the result into a folder
    beside the runs' own, and the others wait for it and read it. A run that finds no result
    after the lock, because the searching run failed, searches itself.
    """
    folder = environment.folder.parent / "shared_trim"
    folder.mkdir(parents=True, exist_ok=True)
    key = part_key(environment)
    record = folder / f"{key}.json"
    with open(folder / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if record.is_file():
            data = json.loads(record.read_text())
            print(f"trim at 27 C read from {record}", file=sys.stderr)
            return trim.TrimResult(code=data["code"], threshold=data["threshold"],
                                   measured={int(code): value for code, value in data["measured"].items()},
                                   in_range=data["in_range"])
        result = trim_search(part)
        written = record.with_suffix(".part")
        written.write_text(json.dumps({"code": result.code, "threshold": result.threshold,
                                       "measured": result.measured, "in_range": result.in_range}) + "\n")
        written.rename(record)
        return result


def thresholds_at(part, code, temperature, expected):
    """Falling and rising thresholds at a temperature, near a threshold known at 27 C."""
    meter = ThresholdMeter(part, temperature)
    fall, rising = meter.measure(code, expected=expected, spread=TEMPERATURE_SPREAD, rise=True)
    return fall, rising


def report(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}")


def main(body):
    """Run a bench body; any failure goes to stderr and a non-zero exit."""
    try:
        environment = Environment.from_environ()
        body(environment)
    except (SimulationError, trim.TrimError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
