import os
import sys

from elkvco import ring
from elkvco.measure import MeasureError

RUNS = ("bottom", "middle", "top")
RELEASE_S = 2.2e-9

folder = os.environ["SIGNOFF_DIR"]
errors = 0
spreads = []
for index, name in enumerate(RUNS):
    times, pairs = ring.read_columns(os.path.join(folder, f"ring_{index}.txt"), 8)
    window = [i for i, t in enumerate(times) if t >= RELEASE_S]
    found = ring.events([times[i] for i in window], [[values[i] for i in window] for values in pairs])
    run_errors = ring.mode_errors(found)
    errors += run_errors
    print(f"steps_{name} = {len(found)}")
    print(f"mode_errors_{name} = {run_errors}")

    # The spread is a design figure with no limit, so a run too slow for it still gives its mode errors.
    try:
        spread = ring.step_spread(found)
    except MeasureError as error:
        print(f"# {name}: no step spread: {error}", file=sys.stderr)
        continue
    spreads.append(spread)
    print(f"step_spread_{name}_pct = {100 * spread:.3f}")
print(f"mode_errors = {errors}")
if spreads:
    print(f"step_spread_pct = {100 * max(spreads):.3f}")
