import math

import pytest

from elkvco import measure
from elkvco.measure import MeasureError


def linear_table(start=100, per_segment=20):
    return [start + per_segment * k for k in range(33)]


# INTERPOLATION AND INL

def test_midpoints_of_a_linear_table_are_exact():
    table = linear_table()
    for k in range(32):
        assert measure.interpolate(110 + 20 * k, table) == pytest.approx(8 * k + 4)


def test_interpolation_follows_segment_width():
    table = linear_table(per_segment=40)
    assert measure.interpolate(100 + 40 * 3 + 10, table) == pytest.approx(26.0)
    assert measure.interpolate(100 + 40 * 3 + 20, table) == pytest.approx(28.0)


def test_interpolation_clamps_and_output_saturates():
    table = linear_table()
    assert measure.interpolate(0, table) == 0
    assert measure.interpolate(10_000, table) == 256
    assert measure.output_code(10_000, table) == 255
    assert measure.output_code(0, table) == 0


def test_inl_is_unrounded():
    # 1.4 LSB high at the midpoint of segment 10: rounding would report 1.0
    taps = linear_table()
    mids = [110 + 20 * k for k in range(32)]
    mids[10] += 1.4 * 20 / 8
    inl = measure.inl_midpoints(taps, mids)
    assert measure.worst(inl) == pytest.approx(1.4)
    assert abs(measure.worst(inl)) > 1.0


def test_inl_sign_and_worst_in_both_orders():
    taps = linear_table()
    mids = [110 + 20 * k for k in range(32)]
    mids[3] -= 0.6 * 20 / 8
    mids[20] += 0.3 * 20 / 8
    assert measure.worst(measure.inl_midpoints(taps, mids)) == pytest.approx(-0.6)
    mids = [110 + 20 * k for k in range(32)]
    mids[3] += 0.3 * 20 / 8
    mids[20] -= 0.6 * 20 / 8
    assert measure.worst(measure.inl_midpoints(taps, mids)) == pytest.approx(-0.6)


def test_worst_keeps_a_positive_worst_in_both_orders():
    assert measure.worst([0.2, -0.5, 0.9]) == pytest.approx(0.9)
    assert measure.worst([0.9, -0.5, 0.2]) == pytest.approx(0.9)
    assert measure.worst([-0.9, 0.5]) == pytest.approx(-0.9)
    with pytest.raises(measure.MeasureError):
        measure.worst([])


def test_inl_refuses_a_table_that_does_not_rise():
    taps = linear_table()
    taps[7] = taps[6]
    with pytest.raises(measure.MeasureError):
        measure.inl_midpoints(taps, [0] * 32)


@pytest.mark.parametrize("taps, mids", [
    (linear_table()[:32], [110] * 32),
    (linear_table(), [110] * 31),
    (linear_table()[:32] + [math.nan], [110] * 32),
    (linear_table(), [110] * 31 + ["x"]),
])
def test_inl_refuses_missing_or_garbled_input(taps, mids):
    with pytest.raises(measure.MeasureError):
        measure.inl_midpoints(taps, mids)


# SEGMENTS AND ORDER

def test_segment_codes_find_the_narrow_segment():
    taps = linear_table()
    taps[17] -= 9
    codes = measure.segment_codes(taps)
    assert min(codes) == 11
    assert codes.index(11) == 16
    assert max(codes) == 29


def test_misordered_counts_each_step_down_or_repeat():
    assert measure.misordered([1, 2, 3, 4]) == 0
    assert measure.misordered([1, 3, 2, 4, 4]) == 2
    assert measure.misordered([4, 3, 2, 1]) == 3
    with pytest.raises(measure.MeasureError):
        measure.misordered([1])
    with pytest.raises(measure.MeasureError):
        measure.misordered([1, None])


def test_raw_linearity_of_a_bowed_table():
    taps = [100 + 20 * k + (0.25 * k * (32 - k)) for k in range(33)]
    inl, dnl = measure.raw_linearity(taps)
    assert inl[0] == pytest.approx(0) and inl[32] == pytest.approx(0)
    assert measure.worst(inl) == pytest.approx(0.25 * 16 * 16 * 8 / 20)
    assert dnl[0] > 0 > dnl[31]


# STEP

def test_step_error_in_lsb():
    assert measure.step_error([103, 500], [100, 500], [3.0, 3.0]) == pytest.approx(1.0)
    assert measure.step_error([100, 494], [100, 500], [3.0, 3.0]) == pytest.approx(2.0)
    assert measure.step_error([100, 494], [100, 500], [3.0, 6.0]) == pytest.approx(1.0)


def test_step_error_takes_each_end_at_its_own_slope():
    assert measure.step_error([106, 500], [100, 500], [2.0, 6.0]) == pytest.approx(3.0)
    assert measure.step_error([100, 506], [100, 500], [2.0, 6.0]) == pytest.approx(1.0)
    assert measure.step_error([100, 506], [100, 500], [6.0, 2.0]) == pytest.approx(3.0)


def test_step_error_refuses_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.step_error([1], [1, 2], [3.0, 3.0])
    with pytest.raises(measure.MeasureError):
        measure.step_error([1], [1], [0.0])
    with pytest.raises(measure.MeasureError):
        measure.step_error([], [], [])


# SAMPLING-INSTANT SWEEP

def test_clean_sweep_has_no_decode_error():
    assert measure.sweep_errors(list(range(500, 517))) == 0
    assert measure.sweep_errors([500, 501, 501, 503, 504, 504, 506, 507, 508, 509, 510, 512, 512, 513, 514, 515, 516]) == 0


def test_counter_slip_is_caught_either_way():
    codes = list(range(500, 517))
    codes[6] += 16
    assert measure.sweep_errors(codes) == 2
    codes = list(range(500, 517))
    codes[6] -= 16
    assert measure.sweep_errors(codes) == 2
    codes = list(range(500, 517))
    codes[-1] += 16
    assert measure.sweep_errors(codes) == 2


def test_sweep_that_misses_a_period_is_an_error():
    assert measure.sweep_errors([500 + k // 2 for k in range(17)]) == 1
    with pytest.raises(measure.MeasureError):
        measure.sweep_errors([1, 2])


def test_four_point_sweep():
    assert measure.sweep_errors([500, 504, 508, 512, 516]) == 0
    assert measure.sweep_errors([500, 504, 524, 512, 516]) == 2
    assert measure.sweep_errors([500, 504, 492, 512, 516]) == 2


# PATH OFFSET

def test_path_offset_in_lsb_with_its_sign():
    taps = linear_table()
    offsets = measure.path_offsets(taps, [1, 16, 31], [taps[1] + 5, taps[16], taps[31] - 10])
    assert offsets == pytest.approx([2.0, 0.0, -4.0])
    assert measure.worst(offsets) == pytest.approx(-4.0)


def test_path_offset_uses_the_local_slope():
    taps = [100 + 20 * k for k in range(17)] + [420 + 40 * (k - 16) for k in range(17, 33)]
    assert measure.path_offsets(taps, [16], [taps[16] + 15]) == pytest.approx([4.0])


@pytest.mark.parametrize("taps, points, codes", [
    (linear_table()[:32], [1], [120]),
    (linear_table(), [1, 16], [120]),
    (linear_table(), [0], [100]),
    (linear_table(), [32], [740]),
    (linear_table(), [16], [None]),
    (linear_table()[::-1], [16], [420]),
])
def test_path_offset_refuses_missing_or_garbled_input(taps, points, codes):
    with pytest.raises(measure.MeasureError):
        measure.path_offsets(taps, points, codes)


def test_held_offset_in_input_lsb_with_its_sign():
    lsb = 0.6 / 256
    offsets = measure.held_offsets([0.66, 0.85, 1.05], [0.66 + 0.7 * lsb, 0.85, 1.05 - 1.4 * lsb], 0.7, lsb)
    assert offsets == pytest.approx([1.0, 0.0, -2.0])
    assert measure.worst(offsets) == pytest.approx(-2.0)


@pytest.mark.parametrize("taps, vins, gain", [
    ([0.66, 0.85], [0.66], 0.7),
    ([], [], 0.7),
    ([0.66], [None], 0.7),
    ([0.66], [float("nan")], 0.7),
    ([0.66], [0.66], 0.0),
])
def test_held_offset_refuses_missing_or_garbled_input(taps, vins, gain):
    with pytest.raises(measure.MeasureError):
        measure.held_offsets(taps, vins, gain, 0.6 / 256)


# CONTINUOUS PHASE COUNT

SAMPLE = 5e-12
LAUNCH = 20e-9


def ring_pairs(period, stop=100e-9, delays=None):
    """Eight pair differences of a ring launched at LAUNCH; delays shift a pair's crossings, in steps."""
    delays = delays or [0.0] * measure.PAIRS
    times = [i * SAMPLE for i in range(int(stop / SAMPLE) + 1)]
    pairs = []
    for k in range(measure.PAIRS):
        shift = (k + delays[k]) * math.pi / 8
        pairs.append([-1.0 if t < LAUNCH else math.sin(2 * math.pi * (t - LAUNCH) / period - shift) for t in times])
    return times, pairs


def test_count_of_an_even_ring_with_its_fraction():
    times, pairs = ring_pairs(2e-9)
    steps = measure.ring_steps(times, pairs, 18e-9, 99e-9)
    assert measure.phase_count(steps, 95.3e-9) == pytest.approx(16 * 75.3 / 2, abs=2e-3)


def test_count_follows_the_ring_frequency():
    times, pairs = ring_pairs(1e-9)
    steps = measure.ring_steps(times, pairs, 18e-9, 99e-9)
    assert measure.phase_count(steps, 95.3e-9) == pytest.approx(16 * 75.3, abs=2e-3)


def test_step_cut_off_by_the_reset_takes_the_length_of_the_one_before():
    times, pairs = ring_pairs(2e-9)
    steps = measure.ring_steps(times, pairs, 18e-9, 95.35e-9)
    assert steps[-1] < 95.3e-9
    assert measure.phase_count(steps, 95.3e-9) == pytest.approx(16 * 75.3 / 2, abs=2e-3)


def test_spread_of_a_late_pair():
    times, pairs = ring_pairs(2e-9)
    even = measure.step_spread(measure.ring_steps(times, pairs, 18e-9, 99e-9), 95.3e-9)
    assert even == pytest.approx(0, abs=0.1)
    delays = [0.0, 0.1, 0, 0, 0, 0, 0, 0]
    times, pairs = ring_pairs(2e-9, delays=delays)
    late = measure.step_spread(measure.ring_steps(times, pairs, 18e-9, 99e-9), 95.3e-9)
    assert late == pytest.approx(20, abs=0.2)


def test_a_swapped_or_missing_pair_fails():
    times, pairs = ring_pairs(2e-9)
    swapped = pairs[:2] + [[-v for v in pairs[2]]] + pairs[3:]
    with pytest.raises(MeasureError):
        measure.ring_steps(times, swapped, 18e-9, 99e-9)
    reordered = [pairs[1], pairs[0]] + pairs[2:]
    with pytest.raises(MeasureError):
        measure.ring_steps(times, reordered, 18e-9, 99e-9)
    with pytest.raises(MeasureError):
        measure.ring_steps(times, pairs[:7], 18e-9, 99e-9)


def test_garbled_phases_fail():
    times, pairs = ring_pairs(2e-9)
    pairs[4][9000] = float("nan")
    with pytest.raises(MeasureError):
        measure.ring_steps(times, pairs, 18e-9, 99e-9)
    times, pairs = ring_pairs(2e-9)
    times[100] = times[99]
    with pytest.raises(MeasureError):
        measure.ring_steps(times, pairs, 18e-9, 99e-9)
    with pytest.raises(MeasureError):
        measure.ring_steps(times[:-5], pairs, 18e-9, 99e-9)


def test_instant_outside_the_steps_fails():
    times, pairs = ring_pairs(2e-9)
    steps = measure.ring_steps(times, pairs, 18e-9, 99e-9)
    with pytest.raises(MeasureError):
        measure.phase_count(steps, 10e-9)
    with pytest.raises(MeasureError):
        measure.phase_count(steps[:10], 95e-9)
    with pytest.raises(MeasureError):
        measure.phase_count(steps, 120e-9)


def test_calibrated_midpoint_from_continuous_counts():
    assert measure.calibrated_midpoint(100.0, 110.0, 120.0, 3) == pytest.approx(28.0)
    assert measure.calibrated_midpoint(100.0, 105.0, 120.0, 3) == pytest.approx(26.0)
    assert measure.calibrated_midpoint(100.0, 115.0, 120.0, 3) == pytest.approx(30.0)
    with pytest.raises(MeasureError):
        measure.calibrated_midpoint(120.0, 110.0, 100.0, 3)
    with pytest.raises(MeasureError):
        measure.calibrated_midpoint(100.0, float("nan"), 120.0, 3)
