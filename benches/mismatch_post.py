import math
import os

from elkvco import mismatch, ring

RELEASE_S = 2.2e-9

folder = os.environ["SIGNOFF_DIR"]

# STEP TIMES
times, pairs = ring.read_columns(os.path.join(folder, "steps.txt"), ring.PHASE_PAIRS)
window = [i for i, t in enumerate(times) if t >= RELEASE_S]
found = ring.events([times[i] for i in window], [[values[i] for i in window] for values in pairs])
print(f"mode_errors = {ring.mode_errors(found)}")
print(f"step_spread_pct = {100 * ring.step_spread(found):.3f}")
for index, share in enumerate(ring.step_shares(found)):
    print(f"step_share_{index} = {share:.5f}")

# LATCH INSTANTS
with open(os.path.join(folder, "run.log")) as handle:
    records = mismatch.read_strobes(handle)
instants, brackets, invalid = mismatch.latch_instants(records)
bracketed = [gap for gap in brackets if math.isfinite(gap)]
offsets = mismatch.latch_offsets(instants)
for index, offset in enumerate(offsets):
    print(f"latch_offset_ps_{index} = {offset:.3f}")
print(f"latch_offset_ps_max = {abs(mismatch.largest(offsets)):.3f}")
edges = mismatch.edge_offsets(instants)
for step, offset in enumerate(edges):
    print(f"edge_offset_ps_{step} = {offset:.3f}")
print(f"edge_offset_ps_max = {abs(mismatch.largest(edges)):.3f}")
print(f"latch_delay_ps = {sum(instants) / len(instants):.2f}")
if bracketed:
    print(f"latch_bracket_ps = {max(bracketed):.3f}")
print(f"latch_unbracketed = {len(brackets) - len(bracketed)}")
print(f"latch_invalid = {invalid}")
