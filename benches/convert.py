import argparse
import os
import sys

from elkvco import bench, measure

PATH_TAPS = (1, 16, 31)
LSB_VOLTS = (bench.VREFP - bench.VREFN) / 256

# With --path only the six conversions of the path offset run (taps 1, 16 and 31 through both paths).
parser = argparse.ArgumentParser()
parser.add_argument("--path", action="store_true")
parser.add_argument("--workers", type=int, default=None)
args = parser.parse_args()

folder = os.environ["SIGNOFF_DIR"]
taps = [bench.tap(k) for k in (PATH_TAPS if args.path else range(33))]
through_vin = [bench.steady(f"vin{k:02d}", bench.tap_voltage(k)) for k in PATH_TAPS]
mids = [] if args.path else [bench.midpoint(k) for k in range(32)]

runs = taps + through_vin + mids
results = bench.run_all(runs, os.path.join(folder, "runs"), workers=args.workers)
for conversion, result in zip(runs, results):
    print(f"# {conversion.name} raw {result['raw']} held {result['held']:.5f} "
          f"cpu {result.get('cpu_s', float('nan')):.0f} s", file=sys.stderr)
tap_results = {c.tap: r for c, r in zip(runs, results) if c.tap >= 0}
vin_results = results[len(taps):len(taps) + len(through_vin)]
print(f"cpu_per_conversion_s = {sum(r['cpu_s'] for r in results) / len(results):.1f}")

# PATH OFFSET
tap_held = [tap_results[k]["held"] for k in PATH_TAPS]
vin_held = [r["held"] for r in vin_results]
offsets = measure.held_offsets(tap_held, vin_held, bench.hold_gain(os.environ["SIGNOFF_CORNER"]), LSB_VOLTS)
for k, offset in zip(PATH_TAPS, offsets):
    print(f"path_offset_lsb_tap{k:02d} = {offset:.3f}")
print(f"path_offset_lsb = {measure.worst(offsets):.3f}")
print(f"path_offset_abs_lsb = {abs(measure.worst(offsets)):.3f}")
if args.path:
    sys.exit(0)

# FIGURES
tap_codes = [tap_results[k]["raw"] for k in range(33)]
vin_codes = [r["raw"] for r in vin_results]
mid_codes = [r["raw"] for r in results[len(taps) + len(through_vin):]]
segments = measure.segment_codes(tap_codes)
print(f"segment_min_codes = {min(segments)}")
print(f"raw_span_codes = {tap_codes[-1] - tap_codes[0]}")
print(f"path_offset_code_lsb = {measure.worst(measure.path_offsets(tap_codes, PATH_TAPS, vin_codes)):.3f}")
inl, dnl = measure.raw_linearity(tap_codes)
print(f"raw_inl_lsb = {abs(measure.worst(inl)):.3f}")
print(f"raw_dnl_lsb = {abs(measure.worst(dnl)):.3f}")
in_order = [code for pair in zip(tap_codes, mid_codes) for code in pair] + [tap_codes[-1]]
print(f"misordered = {measure.misordered(in_order)}")
print(f"inl_max_lsb = {abs(measure.worst(measure.inl_midpoints(tap_codes, mid_codes))):.3f}")
