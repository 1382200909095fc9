import pytest

from elkvco import ring
from elkvco.measure import MeasureError


def ring_waves(period=1.0, periods=6, order=range(8), stretch=0.0, dt=0.002, edge=0.008):
    """Ideal phase differences with linear edges: ph(2k-1) rises at step k-1 and falls 8 steps later."""
    steps = [1.0 + stretch] + [1.0] * 15
    edges = [0.03 * period + sum(steps[:i]) * period / sum(steps) for i in range(16)]
    times = [i * dt for i in range(int(periods * period / dt))]
    pairs = []
    for k in order:
        rise, fall = edges[k], edges[8 + k]
        middle = (rise + fall) / 2
        wave = []
        for t in times:
            phase = t % period
            if phase < middle:
                wave.append(max(-1.0, min(1.0, (phase - rise) / edge)))
            else:
                wave.append(max(-1.0, min(1.0, (fall - phase) / edge)))
        pairs.append(wave)
    return times, pairs


def test_ordered_ring_has_no_mode_error():
    times, pairs = ring_waves()
    found = ring.events(times, pairs)
    assert found[0][1] == 0
    assert ring.mode_errors(found) == 0
    assert ring.step_spread(found) == pytest.approx(0.0, abs=0.02)


def test_swapped_phases_are_mode_errors():
    times, pairs = ring_waves(order=[0, 2, 1, 3, 4, 5, 6, 7])
    assert ring.mode_errors(ring.events(times, pairs)) >= 10


def test_stalled_ring_counts_missing_steps():
    times, pairs = ring_waves(periods=6)
    cut = len(times) // 60
    found = ring.events(times[:cut], [p[:cut] for p in pairs])
    assert ring.mode_errors(found) >= 16 - len(found) > 0
    assert ring.mode_errors([]) == 16


def test_launch_must_be_ph1_rising():
    found = [(0.1 * i, (i + 3) % 16) for i in range(40)]
    assert ring.mode_errors(found) == 1


def test_long_step_gives_its_spread():
    times, pairs = ring_waves(stretch=0.2)
    spread = ring.step_spread(ring.events(times, pairs))
    assert spread == pytest.approx(0.2 / (1 + 0.2 / 16), rel=0.05)
    assert ring.step_spread(ring.events(*ring_waves(stretch=0.1))) == pytest.approx(0.1 / (1 + 0.1 / 16), rel=0.05)


def test_first_period_is_left_out_of_the_spread():
    # the first step after release is half as long again as the rest
    found = ring.events(*ring_waves())
    step = found[1][0] - found[0][0]
    launch = [(t + (0.5 * step if i > 0 else 0.0), index) for i, (t, index) in enumerate(found)]
    assert ring.step_spread(launch) == pytest.approx(0.0, abs=0.02)
    assert ring.step_spread(launch, skip=0) > 0.05


def test_garbled_waveforms_fail(tmp_path):
    with pytest.raises(MeasureError):
        ring.crossings([0.0, 1.0], [1.0])
    with pytest.raises(MeasureError):
        ring.crossings([0.0, 0.0], [1.0, -1.0])
    with pytest.raises(MeasureError):
        ring.events([0.0, 1.0], [[1.0, -1.0]] * 7)
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 0\n")
    with pytest.raises(MeasureError):
        ring.read_columns(bad, 2)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasureError):
        ring.read_columns(empty, 1)
    with pytest.raises(MeasureError):
        ring.step_spread([(0.0, 0)] * 5)
