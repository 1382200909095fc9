import os
import sys

from elkvco import bench, measure

folder = os.environ["SIGNOFF_DIR"]
taps = [bench.tap(k) for k in range(33)]

# At ss and ff the taps alone run here, which keeps CI inside its time limit; the midpoints there,
# and with them the order and INL figures, come from make corners.
full = os.environ.get("SIGNOFF_CORNER") == "tt" or os.environ.get("ELKVCO_ALL_CORNERS") == "1"
mids = [bench.midpoint(k) for k in range(32)] if full else []

# STEP CHOICE
# Every conversion runs at 20 ps; the fastest one is repeated at 10 ps and the whole set at 10 ps
# when the two disagree by more than one raw code.
check = bench.midpoint(31) if full else bench.tap(32)
check.name = "check10"
check.step_ps = 10
results = bench.run_all(taps + mids + [check], os.path.join(folder, "s20"), bench.STEP_PS)
step_ps = bench.STEP_PS
print(f"step_check_codes = {results[-1]['raw'] - results[-2]['raw']}")
if abs(results[-1]["raw"] - results[-2]["raw"]) > 1:
    step_ps = 10
    results = bench.run_all(taps + mids, os.path.join(folder, "s10"), step_ps)
count = len(taps) + len(mids)
tap_codes = [r["raw"] for r in results[:33]]
mid_codes = [r["raw"] for r in results[33:count]]

for conversion, result in zip(taps + mids, results[:count]):
    print(f"# {conversion.name} raw {result['raw']} held {result['held']:.5f} seconds {result['seconds']:.0f}",
          file=sys.stderr)

# FIGURES
if full:
    in_order = [code for pair in zip(tap_codes, mid_codes) for code in pair] + [tap_codes[-1]]
    print(f"misordered = {measure.misordered(in_order)}")
print(f"segment_min_codes = {min(measure.segment_codes(tap_codes))}")
print(f"raw_span_codes = {tap_codes[-1] - tap_codes[0]}")
print(f"step_ps = {step_ps}")
print(f"seconds_per_conversion = {sum(r['seconds'] for r in results[:count]) / count:.1f}")
try:
    inl, dnl = measure.raw_linearity(tap_codes)
    print(f"raw_inl_lsb = {abs(measure.worst(inl)):.3f}")
    print(f"raw_dnl_lsb = {abs(measure.worst(dnl)):.3f}")
    if full:
        print(f"inl_max_lsb = {abs(measure.worst(measure.inl_midpoints(tap_codes, mid_codes))):.3f}")
except measure.MeasureError as error:
    print(f"no INL: {error}", file=sys.stderr)
