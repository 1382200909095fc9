import os
import sys
from dataclasses import replace

from elkvco import bench

REFERENCE_PS = 5
CANDIDATES = (("step20", 20, ""), ("step30", 30, ""), ("step40", 40, ""))
POINTS = (bench.midpoint(0), bench.midpoint(16), bench.midpoint(31))

folder = os.environ["SIGNOFF_DIR"]
runs = [replace(c, name=f"{c.name}_reference", step_ps=REFERENCE_PS) for c in POINTS]
for label, step_ps, options in CANDIDATES:
    runs += [replace(c, name=f"{c.name}_{label}", step_ps=step_ps, options=options) for c in POINTS]
results = bench.run_all(runs, folder, REFERENCE_PS)
for conversion, result in zip(runs, results):
    print(f"# {conversion.name} raw {result['raw']} cpu {result['cpu_s']:.0f} s", file=sys.stderr)

reference = [r["raw"] for r in results[:len(POINTS)]]
for index, (label, _, _) in enumerate(CANDIDATES):
    chunk = results[len(POINTS) * (index + 1):len(POINTS) * (index + 2)]
    moved = max(abs(r["raw"] - ref) for r, ref in zip(chunk, reference))
    cpu = sum(r["cpu_s"] for r in chunk) / len(chunk)
    print(f"moved_codes_{label} = {moved}")
    print(f"cpu_s_{label} = {cpu:.1f}")
print(f"cpu_s_reference = {sum(r['cpu_s'] for r in results[:len(POINTS)]) / len(POINTS):.1f}")
