import argparse
import os
import sys
from dataclasses import replace
from pathlib import Path

from elkvco import bench, measure

REFERENCE_PS = 5
CANDIDATES_PS = (20, 30, 40, 60, 80)
SEGMENTS = (0, 16, 31)

# LIMITS AGAINST THE REFERENCE
MIDPOINT_LSB = 0.1
SEGMENT_PERCENT = 2.0
SPREAD_POINTS = 2.0

parser = argparse.ArgumentParser()
parser.add_argument("--segments", type=int, nargs="+", default=SEGMENTS)
parser.add_argument("--candidates", type=int, nargs="+", default=CANDIDATES_PS)
parser.add_argument("--workers", type=int, default=None)
args = parser.parse_args()

folder = os.environ["SIGNOFF_DIR"]
vdd = float(os.environ["SIGNOFF_VDD"])
steps = [REFERENCE_PS] + list(args.candidates)
runs = []
for step_ps in steps:
    for k in args.segments:
        for conversion in (bench.tap(k), bench.midpoint(k), bench.tap(k + 1)):
            runs.append(replace(conversion, name=f"{conversion.name}_seg{k:02d}_{step_ps}ps", step_ps=step_ps))
results = bench.run_all(runs, folder, REFERENCE_PS, workers=args.workers, probe=bench.phase_probe())

# CONTINUOUS COUNTS
figures = {}
for conversion, result in zip(runs, results):
    columns = bench.read_phases((Path(result["folder"]) / bench.PHASE_FILE).read_text())
    count, spread = bench.count_at_sampling(columns, vdd)
    figures[conversion.name] = (count, spread, result["cpu_s"])
    print(f"# {conversion.name} raw {result['raw']} count {count:.3f} spread {spread:.2f}% "
          f"cpu {result['cpu_s']:.0f} s", file=sys.stderr)


def segment(k, step_ps):
    low, middle, high = (figures[f"{name}_seg{k:02d}_{step_ps}ps"]
                         for name in (f"tap{k:02d}", f"mid{k:02d}", f"tap{k + 1:02d}"))
    return {
        "midpoint": measure.calibrated_midpoint(low[0], middle[0], high[0], k),
        "length": high[0] - low[0],
        "spreads": [low[1], middle[1], high[1]],
        "cpu": [low[2], middle[2], high[2]],
    }


# FIGURES
reference = {k: segment(k, REFERENCE_PS) for k in args.segments}
for k in args.segments:
    print(f"midpoint_lsb_seg{k:02d} = {reference[k]['midpoint']:.4f}")
    print(f"segment_codes_seg{k:02d} = {reference[k]['length']:.3f}")
for step_ps in args.candidates:
    midpoint = segment_moved = spread = 0.0
    cpu = []
    for k in args.segments:
        candidate = segment(k, step_ps)
        midpoint = max(midpoint, abs(candidate["midpoint"] - reference[k]["midpoint"]))
        segment_moved = max(segment_moved, 100 * abs(candidate["length"] / reference[k]["length"] - 1))
        spread = max([spread] + [abs(a - b) for a, b in zip(candidate["spreads"], reference[k]["spreads"])])
        cpu += candidate["cpu"]
    stands = midpoint <= MIDPOINT_LSB and segment_moved <= SEGMENT_PERCENT and spread <= SPREAD_POINTS
    print(f"midpoint_moved_lsb_{step_ps}ps = {midpoint:.4f}")
    print(f"segment_moved_percent_{step_ps}ps = {segment_moved:.3f}")
    print(f"spread_moved_points_{step_ps}ps = {spread:.3f}")
    print(f"cpu_s_{step_ps}ps = {sum(cpu) / len(cpu):.1f}")
    print(f"stands_{step_ps}ps = {int(stands)}")
reference_cpu = [c for k in args.segments for c in reference[k]["cpu"]]
print(f"cpu_s_{REFERENCE_PS}ps = {sum(reference_cpu) / len(reference_cpu):.1f}")
