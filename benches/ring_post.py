import os
import sys

from elkvco import ring

RUNS = ("bottom", "middle", "top")

folder = os.environ["SIGNOFF_DIR"]
errors = 0
spreads = []
for index, name in enumerate(RUNS):
    times, pairs = ring.read_columns(os.path.join(folder, f"ring_{index}.txt"), 8)
    window = [i for i, t in enumerate(times) if t >= 2.2e-9]
    times = [times[i] for i in window]
    pairs = [[values[i] for i in window] for values in pairs]
    found = ring.events(times, pairs)
    errors += ring.mode_errors(found)
    spread = ring.step_spread(found)
    spreads.append(spread)
    print(f"steps_{name} = {len(found)}")
    print(f"step_spread_{name}_pct = {100 * spread:.3f}")
print(f"mode_errors = {errors}")
print(f"step_spread_pct = {100 * max(spreads):.3f}")
sys.exit(0)
