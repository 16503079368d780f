import math
from dataclasses import dataclass, field

from .deck import CODES

TARGET = 1.62
START_CODE = 16
SEARCH_TEMPERATURE = 27.0

# The first measurement powers the part up at the start code, where a part that needs one of the
# top codes has its rising threshold above 1.8 V, so the procedure powers up to the top of the
# supply range.
POWER_UP_LEVEL = 1.98

# Threshold change per code, from the divider and comparator benches. It is
# negative because a trim pin high shorts its segment and lowers the threshold.
NOMINAL_STEP = -0.0214

# Per-code steps outside this share of the nominal step make no sense
STEP_RANGE = (0.25, 4.0)

MAX_MEASUREMENTS = 8


class TrimError(RuntimeError):
    pass


@dataclass
class TrimResult:
    code: int
    threshold: float
    measured: dict = field(default_factory=dict)
    in_range: bool = True

    def steps(self):
        """Threshold drop per code between neighbouring measured codes, V."""
        codes = sorted(self.measured)
        return [(self.measured[low] - self.measured[high]) / (high - low)
                for low, high in zip(codes, codes[1:])]


def check_record(record, step=NOMINAL_STEP):
    codes = sorted(record)
    for low, high in zip(codes, codes[1:]):
        drop = (record[low] - record[high]) / (high - low)
        if drop <= 0:
            raise TrimError(f"threshold does not fall from code {low} ({record[low]:.4f} V) "
                            f"to code {high} ({record[high]:.4f} V)")
        share = drop / abs(step)
        if not STEP_RANGE[0] <= share <= STEP_RANGE[1]:
            raise TrimError(f"threshold step {drop * 1e3:.2f} mV per code between codes {low} and {high} "
                            f"is {share:.2f} times the nominal {abs(step) * 1e3:.1f} mV")


def nearest(record, low, high, target):
    """The better of two neighbouring codes; a tie goes to the higher threshold."""
    if record[low] - target <= target - record[high]:
        return low
    return high


def search(measure, target=TARGET, start=START_CODE, step=NOMINAL_STEP, limit=MAX_MEASUREMENTS):
    """Code whose falling threshold is nearest the target, by linear estimate and unit steps.

    measure(code) returns the falling threshold in volts at that code. The
    threshold must fall as the code rises. A target outside the trim range
    gives the end code, marked out of range.
    """
    if not 0 <= start < CODES:
        raise TrimError(f"start code {start} outside 0..{CODES - 1}")
    record = {}

    def take(code):
        if not 0 <= code < CODES:
            raise TrimError(f"code {code} outside 0..{CODES - 1}")
        if code in record:
            raise TrimError(f"code {code} would be measured twice")
        if len(record) >= limit:
            raise TrimError(f"no bracket around {target} V after {limit} measurements: {record}")
        value = measure(code)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise TrimError(f"measurement at code {code} gave {value!r}")
        record[code] = float(value)
        check_record(record, step)
        return record[code]

    def result(code, in_range=True):
        return TrimResult(code=code, threshold=record[code], measured=dict(record), in_range=in_range)

    first = take(start)
    guess = start + round((target - first) / step)
    guess = min(max(guess, 0), CODES - 1)
    if guess != start:
        take(guess)
    last = guess

    for _ in range(limit):
        for code, value in record.items():
            if value == target:
                return result(code)
        above = [code for code, value in record.items() if value > target]
        below = [code for code, value in record.items() if value < target]

        if above and below and min(below) - max(above) == 1:
            return result(nearest(record, max(above), min(below), target))
        if not below and max(above) == CODES - 1:
            return result(CODES - 1, in_range=False)
        if not above and min(below) == 0:
            return result(0, in_range=False)

        # one code from the last one, towards the target
        last = last + 1 if record[last] > target else last - 1
        take(last)

    raise TrimError(f"no bracket around {target} V within {limit} steps: {record}")
