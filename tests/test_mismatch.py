import pytest

from elkvco import mismatch, ring
from elkvco.measure import MeasureError

SUPPLY = 1.8


def decided(step, instant_ps, offset_ps):
    """Latch output of a strobe at offset_ps for a latch that samples instant_ps after PHIBUF."""
    crossed = offset_ps + instant_ps > 0
    positive = crossed == (step < 8)
    return SUPPLY if positive else 0.0


def records_for(instants, offsets=range(-160, -79, 2)):
    return [(0, 0, step, float(offset), decided(step, instant, offset), SUPPLY)
            for step, instant in enumerate(instants) for offset in offsets]


# STEP SHARES
def test_step_shares_known_pattern():
    durations = [2.0] + [1.0] * 15
    found, t = [], 0.0
    for _ in range(4):
        for index, length in enumerate(durations):
            found.append((t, index))
            t += length
    shares = ring.step_shares(found)
    assert shares[0] == pytest.approx(2 / (17 / 16))
    assert shares[1] == pytest.approx(1 / (17 / 16))
    assert sum(shares) == pytest.approx(16)


def test_step_shares_short_run_fails():
    with pytest.raises(MeasureError):
        ring.step_shares([(float(i), i % 16) for i in range(20)])


# STROBE RECORDS
def test_read_strobes():
    lines = ["period = 2e-9", "strobe 1 3 11 -131.25 1.71 1.71", "", "strobe 0 0 0 -1.2e2 0.001 1.71"]
    records = mismatch.read_strobes(lines)
    assert records == [(1, 3, 11, -131.25, 1.71, 1.71), (0, 0, 0, -120.0, 0.001, 1.71)]


@pytest.mark.parametrize("lines", [
    [],
    ["period = 1"],
    ["strobe 0 0 0 -120 1.7"],
    ["strobe 0 0 0 -120 high 1.7"],
    ["strobe 0 0 16 -120 1.7 1.7"],
    ["strobe 0 0 3 -120 1.7 0"],
])
def test_read_strobes_garbled_fails(lines):
    with pytest.raises(MeasureError):
        mismatch.read_strobes(lines)


# THRESHOLD
def test_threshold_middle_of_gap():
    observations = [(x, x > -3) for x in range(-10, 11, 2)]
    assert mismatch.threshold(observations) == (-3.0, 2)
    assert mismatch.threshold(list(reversed(observations))) == (-3.0, 2)


def test_threshold_outvotes_one_stray_decision():
    observations = [(x, x > 0) for x in range(-9, 10, 2)] + [(-7, True)]
    assert mismatch.threshold(observations)[0] == 0.0


def test_threshold_one_sided_fails():
    with pytest.raises(MeasureError):
        mismatch.threshold([(x, True) for x in range(5)])
    with pytest.raises(MeasureError):
        mismatch.threshold([(x, False) for x in range(5)])


# LATCH INSTANTS
def test_latch_instants_sign_and_scale():
    instants = [120.0 + step for step in range(16)]
    found, brackets, invalid = mismatch.latch_instants(records_for(instants))
    assert found == pytest.approx(instants, abs=1.0)
    assert max(brackets) == 2
    assert invalid == 0


def test_latch_instants_falling_step_reads_low():
    records = [r for r in records_for([120.0] * 16) if r[2] != 8]
    records += [(0, 0, 8, -130.0, SUPPLY, SUPPLY), (0, 0, 8, -110.0, 0.0, SUPPLY)]
    found, _, _ = mismatch.latch_instants(records)
    assert found[8] == pytest.approx(120.0)


def test_latch_instants_skips_undecided_outputs():
    records = records_for([120.0] * 16) + [(0, 0, 3, -100.0, 0.9, SUPPLY)]
    _, _, invalid = mismatch.latch_instants(records)
    assert invalid == 1


def test_latch_instants_one_sided_step_takes_its_bound():
    records = [r for r in records_for([120.0] * 16) if r[2] != 6]
    records += [(0, 0, 6, -110.0, SUPPLY, SUPPLY), (0, 0, 6, -100.0, SUPPLY, SUPPLY)]
    found, brackets, _ = mismatch.latch_instants(records)
    assert found[6] == pytest.approx(110.0)
    assert brackets[6] == float("inf")
    records = [r for r in records if r[2] != 6]
    records += [(0, 0, 6, -140.0, 0.0, SUPPLY), (0, 0, 6, -130.0, 0.0, SUPPLY)]
    found, _, _ = mismatch.latch_instants(records)
    assert found[6] == pytest.approx(130.0)


def test_latch_instants_missing_step_fails():
    records = [r for r in records_for([120.0] * 16) if r[2] != 5]
    with pytest.raises(MeasureError, match="step 5"):
        mismatch.latch_instants(records)


# OFFSETS
def test_latch_offsets_average_rising_and_falling():
    instants = [100.0] * 16
    instants[2] = 104.0
    instants[10] = 102.0
    offsets = mismatch.latch_offsets(instants)
    assert offsets[2] == pytest.approx(3.0 - 3.0 / 8)
    assert offsets[0] == pytest.approx(-3.0 / 8)
    assert sum(offsets) == pytest.approx(0.0)


def test_edge_offsets_and_largest():
    instants = [100.0] * 16
    instants[4] = 116.0
    assert mismatch.edge_offsets(instants)[4] == pytest.approx(15.0)
    assert mismatch.largest([3.0, -5.0]) == -5.0
    assert mismatch.largest([-5.0, 3.0]) == -5.0
    assert mismatch.largest([5.0, -3.0]) == 5.0


def test_offsets_wrong_length_fails():
    with pytest.raises(MeasureError):
        mismatch.latch_offsets([100.0] * 15)
    with pytest.raises(MeasureError):
        mismatch.edge_offsets([100.0] * 17)
    with pytest.raises(MeasureError):
        mismatch.largest([])
