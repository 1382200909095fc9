import os
import sys

from elkvco import bench, measure

POINTS = 4
ENDS = (("bottom", bench.VREFN), ("top", bench.VREFP))

folder = os.environ["SIGNOFF_DIR"]

# RING PERIOD AT EACH END
first = bench.run_all([bench.steady(name, vin) for name, vin in ENDS], os.path.join(folder, "period"), bench.STEP_PS)
periods_ns = [bench.COUNT_NS * 16 / result["raw"] for result in first]

# SAMPLING INSTANT SWEPT OVER ONE PERIOD
conversions = []
for (name, vin), period in zip(ENDS, periods_ns):
    for i in range(1, POINTS + 1):
        conversion = bench.steady(f"{name}{i:02d}", vin)
        conversion.stretch_ns = period * i / POINTS
        conversions.append(conversion)
results = bench.run_all(conversions, os.path.join(folder, "sweep"), bench.STEP_PS)

errors = 0
for index, (name, _) in enumerate(ENDS):
    codes = [first[index]["raw"]] + [r["raw"] for r in results[index * POINTS:(index + 1) * POINTS]]
    print(f"# {name}: period {periods_ns[index]:.4f} ns, codes {codes}", file=sys.stderr)
    bad = measure.sweep_errors(codes)
    errors += bad
    print(f"decode_errors_{name} = {bad}")
print(f"decode_errors = {errors}")
