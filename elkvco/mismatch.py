import math

from elkvco.measure import MeasureError
from elkvco.ring import PHASE_PAIRS, STEPS

RECORD_WORDS = 7
VALID_LOW = 0.1
VALID_HIGH = 0.9


def read_strobes(lines):
    """Strobe records echoed by the deck: (run, strobe, step, offset_ps, decision, supply).

    offset_ps is the PHIBUF rise less the crossing of the strobe's own phase pair; step is the
    ring step of that crossing (0 to 7 rising, 8 to 15 falling, as in elkvco.ring.events).
    """
    records = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0] != "strobe":
            continue
        if len(words) != RECORD_WORDS:
            raise MeasureError(f"line {number}: expected {RECORD_WORDS} words, got {len(words)}")
        try:
            run, strobe, step = (int(float(word)) for word in words[1:4])
            offset, decision, supply = (float(word) for word in words[4:7])
        except ValueError as error:
            raise MeasureError(f"line {number}: {error}") from None
        if not 0 <= step < STEPS:
            raise MeasureError(f"line {number}: step {step} out of range")
        if supply <= 0:
            raise MeasureError(f"line {number}: supply {supply} V")
        records.append((run, strobe, step, offset, decision, supply))
    if not records:
        raise MeasureError("no strobe records")
    return records


def threshold(observations):
    """Offset at which a latch turns from reading the pair before its crossing to after it.

    observations are (offset, after) pairs. The split that misreads the fewest observations is
    taken, and the threshold is the middle of the gap there. Returns the threshold and the gap.
    """
    if not any(after for _, after in observations) or all(after for _, after in observations):
        raise MeasureError("the strobes never straddled the crossing")
    ordered = sorted(observations)
    best = None
    for cut in range(1, len(ordered)):
        errors = sum(after for _, after in ordered[:cut]) + sum(not after for _, after in ordered[cut:])
        gap = ordered[cut][0] - ordered[cut - 1][0]
        if best is None or errors < best[0] or (errors == best[0] and gap < best[2]):
            best = (errors, cut, gap)
    _, cut, gap = best
    return (ordered[cut - 1][0] + ordered[cut][0]) / 2, gap


def latch_instants(records):
    """Sampling instant after the PHIBUF rise at each of the 16 steps, with its bracket width.

    A latch that reads its pair as crossed has sampled after the crossing, so its instant after
    the PHIBUF rise is minus the threshold offset. A step whose strobes all fell on one side takes
    its tightest bound and an infinite bracket. Decisions between 10% and 90% of the supply are
    left out and counted.
    """
    groups = [[] for _ in range(STEPS)]
    invalid = 0
    for _, _, step, offset, decision, supply in records:
        level = decision / supply
        if VALID_LOW < level < VALID_HIGH:
            invalid += 1
            continue
        positive = level >= VALID_HIGH
        groups[step].append((offset, positive == (step < PHASE_PAIRS)))
    instants, brackets = [], []
    for step, observations in enumerate(groups):
        if not observations:
            raise MeasureError(f"no strobe met step {step}")
        try:
            point, gap = threshold(observations)
        except MeasureError:
            offsets = [offset for offset, _ in observations]
            point = min(offsets) if observations[0][1] else max(offsets)
            gap = math.inf
        instants.append(-point)
        brackets.append(gap)
    return instants, brackets, invalid


def latch_offsets(instants):
    """Each latch's instant, the mean of its rising and falling steps, less the mean of the eight."""
    if len(instants) != STEPS:
        raise MeasureError(f"need {STEPS} step instants, got {len(instants)}")
    latches = [(instants[k] + instants[k + PHASE_PAIRS]) / 2 for k in range(PHASE_PAIRS)]
    mean = sum(latches) / PHASE_PAIRS
    return [t - mean for t in latches]


def edge_offsets(instants):
    """Each step's instant less the mean of the sixteen."""
    if len(instants) != STEPS:
        raise MeasureError(f"need {STEPS} step instants, got {len(instants)}")
    mean = sum(instants) / STEPS
    return [t - mean for t in instants]


def largest(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise MeasureError("no values")
    return max(values, key=abs)
