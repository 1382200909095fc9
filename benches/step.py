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
]
results = {c.name: r for c, r in zip(conversions, bench.run_all(conversions, folder, bench.STEP_PS))}
for name, result in results.items():
    print(f"# {name} raw {result['raw']} held {result['held']:.5f}", file=sys.stderr)

# average raw codes a LSB between the two settled ends
slope = (results["settled_high"]["raw"] - results["settled_low"]["raw"]) / 255
error = measure.step_error([results["rise"]["raw"], results["fall"]["raw"]],
                           [results["settled_high"]["raw"], results["settled_low"]["raw"]],
                           [slope, slope])
print(f"rise_codes = {results['rise']['raw'] - results['settled_high']['raw']}")
print(f"fall_codes = {results['fall']['raw'] - results['settled_low']['raw']}")
print(f"error_lsb = {error:.3f}")
