import math

TAPS = 33
SEGMENTS = 32
LSB_PER_SEGMENT = 8
CODES = 256


class MeasureError(ValueError):
    pass


def _check_code(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number: {value!r}")
    return value


# CALIBRATION TABLE

def table_from_taps(tap_codes):
    """The 33 tap codes as a calibration table; they must rise strictly."""
    if len(tap_codes) != TAPS:
        raise MeasureError(f"need {TAPS} tap codes, got {len(tap_codes)}")
    table = [_check_code(code, f"tap {k}") for k, code in enumerate(tap_codes)]
    for k in range(SEGMENTS):
        if table[k + 1] <= table[k]:
            raise MeasureError(f"tap {k + 1} code {table[k + 1]} does not exceed tap {k} code {table[k]}")
    return table


def interpolate(raw, table):
    """Unrounded 8-bit value of a raw code: 8k + 8 (raw - R_k) / (R_k+1 - R_k), clamped to the table."""
    raw = _check_code(raw, "raw code")
    raw = min(max(raw, table[0]), table[-1])
    segment = 0
    while segment < SEGMENTS - 1 and raw >= table[segment + 1]:
        segment += 1
    low, high = table[segment], table[segment + 1]
    return LSB_PER_SEGMENT * segment + LSB_PER_SEGMENT * (raw - low) / (high - low)


def output_code(raw, table):
    """The rounded, saturated 8-bit output."""
    return min(CODES - 1, max(0, int(math.floor(interpolate(raw, table) + 0.5))))


# FIGURES

def misordered(codes):
    """Conversions, in input order, whose raw code fails to exceed the one before."""
    if len(codes) < 2:
        raise MeasureError("need at least two conversions")
    values = [_check_code(code, "raw code") for code in codes]
    return sum(1 for before, after in zip(values, values[1:]) if after <= before)


def segment_codes(tap_codes):
    """Raw codes in each tap-to-tap segment (may be zero or negative on a broken converter)."""
    if len(tap_codes) != TAPS:
        raise MeasureError(f"need {TAPS} tap codes, got {len(tap_codes)}")
    values = [_check_code(code, f"tap {k}") for k, code in enumerate(tap_codes)]
    return [values[k + 1] - values[k] for k in range(SEGMENTS)]


def inl_midpoints(tap_codes, midpoint_codes):
    """Unrounded interpolated value at each midpoint minus its ideal 8k + 4, in LSB."""
    table = table_from_taps(tap_codes)
    if len(midpoint_codes) != SEGMENTS:
        raise MeasureError(f"need {SEGMENTS} midpoint codes, got {len(midpoint_codes)}")
    return [interpolate(code, table) - (LSB_PER_SEGMENT * k + LSB_PER_SEGMENT / 2)
            for k, code in enumerate(midpoint_codes)]


def worst(values):
    """The value of largest magnitude, sign kept."""
    if not values:
        raise MeasureError("no values")
    return max(values, key=abs)


def raw_linearity(tap_codes):
    """Before calibration: tap INL against the end-point line, and segment DNL, both in LSB."""
    codes = segment_codes(tap_codes)
    span = tap_codes[-1] - tap_codes[0]
    if span <= 0:
        raise MeasureError("tap codes do not rise from end to end")
    per_lsb = span / (SEGMENTS * LSB_PER_SEGMENT)
    inl = [(tap_codes[k] - tap_codes[0]) / per_lsb - LSB_PER_SEGMENT * k for k in range(TAPS)]
    dnl = [code / per_lsb - LSB_PER_SEGMENT for code in codes]
    return inl, dnl


def step_error(first, settled, codes_per_lsb):
    """Largest error of the first conversion after a step against the settled one, unrounded, in LSB.

    codes_per_lsb is the local raw slope at each end, measured one segment in from it.
    """
    if not (len(first) == len(settled) == len(codes_per_lsb)) or not first:
        raise MeasureError("first, settled and slope lists must pair up")
    errors = []
    for a, b, slope in zip(first, settled, codes_per_lsb):
        if _check_code(slope, "slope") <= 0:
            raise MeasureError(f"raw slope must be positive, got {slope}")
        errors.append(abs(_check_code(a, "first") - _check_code(b, "settled")) / slope)
    return max(errors)


def sweep_errors(codes):
    """Decode errors of a sweep of the sampling instant over one ring period.

    The whole sweep should add 16 raw codes, a few at each point; a counter read on the wrong side
    of its edge moves one point by 16.
    """
    if len(codes) < 3:
        raise MeasureError("a sweep needs at least three points")
    values = [_check_code(code, "raw code") for code in codes]
    bad = sum(1 for before, after in zip(values, values[1:]) if not -2 <= after - before <= 9)
    if not 12 <= values[-1] - values[0] <= 20:
        bad += 1
    return bad


def held_offsets(tap_held, vin_held, gain, lsb_volts):
    """Held voltage through the VIN path less that through the tap, in input LSB.

    A raw code is worth 0.3 to 0.7 LSB, so the held voltages resolve an offset that the codes can't.
    """
    if len(tap_held) != len(vin_held) or not tap_held:
        raise MeasureError("each tap needs one held value through the VIN path")
    if not gain > 0 or not lsb_volts > 0:
        raise MeasureError(f"gain {gain!r} and LSB {lsb_volts!r} must be positive")
    return [(_check_code(vin, "VIN held value") - _check_code(tap, "tap held value")) / (gain * lsb_volts)
            for tap, vin in zip(tap_held, vin_held)]


def path_offsets(tap_codes, taps, vin_codes):
    """Held through the VIN path against the same voltage through its tap, in LSB at the local slope."""
    values = [_check_code(code, f"tap {k}") for k, code in enumerate(tap_codes)]
    if len(values) != TAPS:
        raise MeasureError(f"need {TAPS} tap codes, got {len(values)}")
    if len(taps) != len(vin_codes) or not taps:
        raise MeasureError("each tap needs one conversion through the VIN path")
    offsets = []
    for k, code in zip(taps, vin_codes):
        if not 1 <= k <= SEGMENTS - 1:
            raise MeasureError(f"tap {k} has no segment on both sides")
        per_lsb = (values[k + 1] - values[k - 1]) / (2 * LSB_PER_SEGMENT)
        if per_lsb <= 0:
            raise MeasureError(f"tap codes do not rise around tap {k}")
        offsets.append((_check_code(code, "VIN code") - values[k]) / per_lsb)
    return offsets


# CONTINUOUS PHASE COUNT
# The eight pulsed buffers sense ph[2k-1] against ph[2k], so a step is a zero crossing of one pair's
# difference. After the launch pair 1 rises first, pairs 2 to 8 follow, then all eight fall in the
# same order: 16 steps a period.
PAIRS = 8
STEPS = 2 * PAIRS


def crossings(times, values, rising):
    """Times at which `values` crosses zero in one direction, linearly interpolated."""
    found = []
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if rising and v0 < 0 <= v1 or not rising and v0 >= 0 > v1:
            found.append(t0 + (t1 - t0) * (0 - v0) / (v1 - v0))
    return found


def _check_trace(times, values, name):
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError(f"{name}: times and values must pair up")
    for value in list(times) + list(values):
        _check_code(value, name)
    if any(t1 <= t0 for t0, t1 in zip(times, times[1:])):
        raise MeasureError(f"{name}: time does not rise")


def ring_steps(times, pairs, after, before):
    """Step times of the ring between `after` and `before`, checked against the launch order.

    `pairs` holds the eight differences ph[2k-1] - ph[2k], pair 1 first, on the common `times`.
    """
    if len(pairs) != PAIRS:
        raise MeasureError(f"need {PAIRS} phase pairs, got {len(pairs)}")
    events = []
    for index, values in enumerate(pairs):
        _check_trace(times, values, f"pair {index + 1}")
        for rising in (True, False):
            events += [(t, index, rising) for t in crossings(times, values, rising) if after < t < before]
    events.sort()
    if len(events) < STEPS + 1:
        raise MeasureError(f"only {len(events)} ring steps between {after:g} and {before:g} s")
    for number, (t, index, rising) in enumerate(events):
        expected = (number % PAIRS, number % STEPS < PAIRS)
        if (index, rising) != expected:
            edge = "rise" if rising else "fall"
            raise MeasureError(f"step {number} at {t:.4g} s is pair {index + 1} {edge}, out of the ring's order")
    return [t for t, _, _ in events]


def phase_count(steps, instant):
    """Steps from the first one to `instant`, with the fraction of the step that holds the instant.

    When the reset cuts off the step after the instant, that step is taken as long as the same step
    one period before.
    """
    if len(steps) < STEPS + 1 or not steps[0] <= instant:
        raise MeasureError("the instant is outside the ring's steps")
    number = max(n for n, t in enumerate(steps) if t <= instant)
    if number + 1 < len(steps):
        duration = steps[number + 1] - steps[number]
    elif number >= STEPS:
        duration = steps[number + 1 - STEPS] - steps[number - STEPS]
    else:
        raise MeasureError("the instant is outside the ring's steps")
    fraction = (instant - steps[number]) / duration
    if fraction >= 1:
        raise MeasureError("the ring stopped before the instant")
    return number + fraction


def step_spread(steps, instant):
    """Spread of the 16 step times of a period before `instant`, in percent of their mean.

    Each of the 16 steps is averaged over the whole periods that end before the instant, leaving out
    the first period after the launch.
    """
    durations = [t1 - t0 for t0, t1 in zip(steps, steps[1:]) if t1 <= instant]
    periods = len(durations) // STEPS
    if periods < 2:
        raise MeasureError("need two whole periods before the instant")
    mean_steps = [sum(durations[STEPS * p + j] for p in range(1, periods)) / (periods - 1) for j in range(STEPS)]
    mean = sum(mean_steps) / STEPS
    return 100 * (max(mean_steps) - min(mean_steps)) / mean


def calibrated_midpoint(low, middle, high, segment):
    """Unrounded 8-bit value of a midpoint between its two tap counts, 8k + 8 (m - R_k) / (R_k+1 - R_k)."""
    low, high = _check_code(low, "tap count"), _check_code(high, "tap count")
    middle = _check_code(middle, "midpoint count")
    if high <= low:
        raise MeasureError(f"tap counts {low} and {high} do not rise")
    return LSB_PER_SEGMENT * segment + LSB_PER_SEGMENT * (middle - low) / (high - low)
