import os
import sys
from pathlib import Path

from elkvco import bench, terminals

LSB = (bench.VREFP - bench.VREFN) / 256
# A peak needs a finer step than a code does, so this bench keeps 10 ps at every corner.
STEP_PS = 10

# EVERY DEVICE OF THE CONVERTER
texts = [Path(os.environ["SIGNOFF_NETLIST"]).read_text(), Path("spice/elkvco_core.spice").read_text()]
subckts = terminals.read_subckts(texts)
ports = [port if port != "0" else terminals.GROUND for port in bench.CORE_PORTS]
found = terminals.devices(subckts, "elkvco_core", ports, "xcore")
print(f"# {len(found)} devices", file=sys.stderr)

# SWITCH EDGES
# The top tap just selected, and full-scale steps both ways through the VIN path, which also run
# the ring and counters at the top of the range. The uic start is left out. The bound is judged at
# ff, so the other corners run the rising step alone.
conversions = [bench.step("rise", bench.VREFN, bench.VREFN + 255 * LSB)]
if os.environ["SIGNOFF_CORNER"] == "ff":
    conversions += [bench.tap_change(32), bench.step("fall", bench.VREFP, bench.VREFN)]
probe = terminals.control_lines(found, start_ns=1.0)
results = bench.run_all(conversions, os.environ["SIGNOFF_DIR"], step_ps=STEP_PS, probe=probe)

worst = None
for conversion, result in zip(conversions, results):
    pair, count = terminals.worst_pair(result["log"])
    print(f"# {conversion.name}: {count} pairs, worst {pair[0]:.3f} V between {pair[1]} and {pair[2]}",
          file=sys.stderr)
    print(f"max_pair_v_{conversion.name} = {pair[0]:.4f}")
    if worst is None or pair[0] > worst[0]:
        worst = pair
print(f"max_pair_v = {worst[0]:.4f}")
