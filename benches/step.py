import os
import sys

from elkvco import bench, measure

LSB = (bench.VREFP - bench.VREFN) / 256
LOW = bench.VREFN
HIGH = bench.VREFN + 255 * LSB

folder = os.environ["SIGNOFF_DIR"]
conversions = [
    bench.step("rise", LOW, HIGH),
    bench.step("fall", HIGH, LOW),
    bench.steady("settled_high", HIGH),
    bench.steady("settled_low", LOW),
    bench.steady("inner_high", HIGH - 8 * LSB),
    bench.steady("inner_low", LOW + 8 * LSB),
]
results = {c.name: r["raw"] for c, r in zip(conversions, bench.run_all(conversions, folder))}
for name, raw in results.items():
    print(f"# {name} raw {raw}", file=sys.stderr)

# LOCAL SLOPE ONE SEGMENT IN FROM EACH END
slope_high = (results["settled_high"] - results["inner_high"]) / 8
slope_low = (results["inner_low"] - results["settled_low"]) / 8
error = measure.step_error([results["rise"], results["fall"]],
                           [results["settled_high"], results["settled_low"]],
                           [slope_high, slope_low])
print(f"rise_codes = {results['rise'] - results['settled_high']}")
print(f"fall_codes = {results['fall'] - results['settled_low']}")
print(f"codes_per_lsb_high = {slope_high:.3f}")
print(f"codes_per_lsb_low = {slope_low:.3f}")
print(f"error_lsb = {error:.3f}")
