"""Phase events of the ring: launch order, mode errors and the spread of the 16 step times."""
import math

from elkvco.measure import MeasureError

PHASE_PAIRS = 8
STEPS = 16


def crossings(times, values):
    """Zero crossings of a sampled signal as (time, rising), linear between samples."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("a waveform needs matching time and value columns")
    found = []
    for i in range(1, len(times)):
        a, b = values[i - 1], values[i]
        if not (math.isfinite(a) and math.isfinite(b) and math.isfinite(times[i])):
            raise MeasureError(f"non-finite sample at row {i}")
        if times[i] <= times[i - 1]:
            raise MeasureError(f"time does not rise at row {i}")
        if (a < 0 <= b) or (a >= 0 > b):
            t = times[i - 1] + (times[i] - times[i - 1]) * (-a) / (b - a)
            found.append((t, b > a))
    return found


def events(times, pairs):
    """Every odd-phase step as (time, index): index k-1 for ph(2k-1) rising, 8 + k-1 for it falling.

    pairs[k-1] is the sampled difference ph(2k-1) - ph(2k).
    """
    if len(pairs) != PHASE_PAIRS:
        raise MeasureError(f"need {PHASE_PAIRS} phase pairs, got {len(pairs)}")
    found = []
    for k, values in enumerate(pairs):
        found += [(t, k if rising else PHASE_PAIRS + k) for t, rising in crossings(times, values)]
    return sorted(found)


def mode_errors(found, minimum_events=STEPS):
    """Steps out of ring order, a launch not at ph1 rising, and missing steps of a stalled ring."""
    errors = max(0, minimum_events - len(found))
    if found and found[0][1] != 0:
        errors += 1
    for (_, before), (_, after) in zip(found, found[1:]):
        if after != (before + 1) % STEPS:
            errors += 1
    return errors


def step_shares(found, skip=STEPS):
    """Mean time of each of the 16 steps over the mean step, after the first period."""
    steady = found[skip:]
    if len(steady) < STEPS + 1:
        raise MeasureError("fewer than a period of steady steps")
    sums = [0.0] * STEPS
    counts = [0] * STEPS
    for (t0, index), (t1, _) in zip(steady, steady[1:]):
        sums[index] += t1 - t0
        counts[index] += 1
    if not all(counts):
        raise MeasureError("some steps never occurred")
    means = [s / c for s, c in zip(sums, counts)]
    average = sum(means) / STEPS
    return [m / average for m in means]


def step_spread(found, skip=STEPS):
    """Spread of the 16 mean step times, as (max - min) / mean, after the first period."""
    shares = step_shares(found, skip)
    return max(shares) - min(shares)


def read_columns(path, columns):
    """ngspice wrdata output: pairs of (time, value) columns; returns time and the values."""
    times, values = [], [[] for _ in range(columns)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 * columns:
                raise MeasureError(f"{path}:{number}: expected {2 * columns} columns, got {len(words)}")
            try:
                numbers = [float(word) for word in words]
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
            times.append(numbers[0])
            for i in range(columns):
                values[i].append(numbers[2 * i + 1])
    if not times:
        raise MeasureError(f"{path} holds no samples")
    return times, values
