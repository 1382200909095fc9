"""Ring frequency against the held tail gate voltage, from ring_sweep logs, as a PNG.

    python3 tools/ring_frequency_png.py OUT.png CORNER=build/.../run.log [CORNER=...]

Generates doc/ring_frequency.png. Each log's lines 'point vg V f_ghz F ...' are plotted; a log
without them, or with a line that does not parse, stops the script.
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_points(path):
    points = []
    for line in open(path):
        words = line.split()
        if not words or words[0] != "point":
            continue
        fields = dict(zip(words[1::2], words[2::2]))
        try:
            points.append((float(fields["vg"]), float(fields["f_ghz"])))
        except (KeyError, ValueError):
            sys.exit(f"{path}: unreadable line {line.strip()!r}")
    if not points:
        sys.exit(f"{path}: no 'point' lines")
    return points


out, runs = sys.argv[1], [arg.split("=", 1) for arg in sys.argv[2:]]
if not runs:
    sys.exit(__doc__)
figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
for corner, path in runs:
    volts, ghz = zip(*read_points(path))
    axes.plot(volts, ghz, marker="o", markersize=3, label=corner)
axes.set_xlabel("held tail gate voltage (V)")
axes.set_ylabel("ring frequency (GHz)")
axes.set_title("Ring core, extracted, with the fine quantizer and counters")
axes.grid(True, linewidth=0.3)
axes.legend()
figure.tight_layout()
figure.savefig(out)
