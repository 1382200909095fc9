import os
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import alignment_deck as decks  # noqa: E402
from elkvco import bench, measure  # noqa: E402

POINTS = 4
TIMEOUT_S = 3600
STEPS_PER_PERIOD = 16
ENDS = (("bottom", 0.65), ("top", 1.07))


class AlignmentError(ValueError):
    pass


# FIGURES

def raw_code(values, vdd, prefix="bit", valid="valid"):
    """The raw code from the logic's output levels; every level must sit at a rail and raw_valid must be high."""
    names = [f"{prefix}{i}" for i in range(decks.RAW_BITS)] + [valid]
    missing = [name for name in names if name not in values]
    if missing:
        raise AlignmentError(f"no level for {', '.join(missing)}")
    levels = [values[name] / vdd for name in names]
    if any(0.1 < level < 0.9 for level in levels):
        raise AlignmentError("a logic output is not at a rail at the capture")
    if levels[-1] < 0.5:
        raise AlignmentError("raw_valid is low at the capture")
    return sum(1 << i for i, level in enumerate(levels[:-1]) if level > 0.5)


def period_ns(rises_s):
    """Mean ring period from the run of ph1 rises that were found, in order; at least two are needed."""
    timed = []
    for rise in rises_s:
        if rise is None or rise <= 0:
            break
        if timed and rise <= timed[-1]:
            raise AlignmentError(f"ph1 rises out of order ({timed[-1]} then {rise})")
        timed.append(rise)
    if len(timed) < 2:
        raise AlignmentError(f"ring period not timed (rises at {list(rises_s)})")
    return (timed[-1] - timed[0]) / (len(timed) - 1) * 1e9


def gate_skew_steps(gate_s, decisions_s, period):
    """Counter gate closing after the median latch decision, in phase steps of the given period (ns).

    A latch that never split (negative or missing time) is left out; most of them must have decided.
    """
    if gate_s is None or gate_s <= 0:
        raise AlignmentError("the counter gate did not close")
    if period <= 0:
        raise AlignmentError(f"period must be positive, got {period}")
    decided = [t for t in decisions_s if t is not None and t > 0]
    if len(decided) * 2 <= len(decisions_s) or not decided:
        raise AlignmentError(f"only {len(decided)} of {len(decisions_s)} latches decided")
    step_s = period * 1e-9 / STEPS_PER_PERIOD
    return (gate_s - statistics.median(decided)) / step_s


# RUNS

def run_one(conversion, folder, header, netlist, root, vdd):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(bench.SPICEINIT)
    # ngspice lowers the case of the .model line, so the compiled logic is reached by a lower-case link
    link = folder / "logic_model"
    if not link.exists():
        link.symlink_to(Path(root) / "build" / "rtl" / "elkvco_cosim")

    lock = bench.slot(root)
    try:
        bench.run_ngspice(folder, "op.sp", decks.operating_point_deck(conversion, header, netlist), TIMEOUT_S)
        if not (folder / "op.txt").exists():
            raise AlignmentError(f"{conversion.name}: no operating point (see {folder}/op.log)")
        initial = bench.read_operating_point((folder / "op.txt").read_text(), "xring")
        code, text = bench.run_ngspice(folder, "run.sp", decks.transient_deck(conversion, header, netlist, initial),
                                       TIMEOUT_S)
    finally:
        lock.close()

    values = {}
    for line in text.splitlines():
        match = bench.RESULT.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    if code != 0:
        raise AlignmentError(f"{conversion.name}: ngspice failed (see {folder}/run.log)")
    try:
        result = {
            "raw": raw_code(values, vdd),
            "first_raw": raw_code(values, vdd, "first", "first_valid"),
            "period_ns": period_ns([values.get(f"rise{k}") for k in range(1, decks.PERIOD_RISES + 2)]),
        }
        result["skew_steps"] = gate_skew_steps(
            values.get("gate"), [values.get(f"decision{k}") for k in range(1, decks.LATCHES + 1)],
            result["period_ns"])
    except AlignmentError as error:
        raise AlignmentError(f"{conversion.name}: {error} (see {folder}/run.log)") from error
    return result


def run_all(conversions, folder, workers):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    root = str(Path.cwd())

    def job(item):
        index, conversion = item
        return run_one(conversion, Path(folder) / f"{index:02d}_{conversion.name}", header, netlist, root, vdd)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(job, enumerate(conversions)))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    workers = int(os.environ.get("ALIGNMENT_WORKERS", os.cpu_count()))

    # PERIOD AT EACH END
    first = run_all([decks.Conversion(f"{name}00", gate) for name, gate in ENDS], folder / "period", workers)

    # COUNT END SWEPT OVER ONE PERIOD
    sweep = []
    for (name, gate), result in zip(ENDS, first):
        for i in range(1, POINTS + 1):
            sweep.append(decks.Conversion(f"{name}{i:02d}", gate, result["period_ns"] * i / POINTS))
    results = run_all(sweep, folder / "sweep", workers)

    errors = 0
    for index, (name, _) in enumerate(ENDS):
        runs = [first[index]] + results[index * POINTS:(index + 1) * POINTS]
        codes = [run["raw"] for run in runs]
        print(f"# {name}: period {first[index]['period_ns']:.4f} ns, first conversions "
              f"{[run['first_raw'] for run in runs]}, second {codes}, gate skew "
              f"{[round(run['skew_steps'], 2) for run in runs]} steps", file=sys.stderr)
        bad = measure.sweep_errors(codes)
        errors += bad
        print(f"decode_errors_{name} = {bad}")
        print(f"period_{name}_ns = {first[index]['period_ns']:.4f}")
    top = [first[-1]] + results[-POINTS:]
    print(f"counter_gate_skew_steps = {max((run['skew_steps'] for run in top), key=abs):.3f}")
    print(f"decode_errors = {errors}")


if __name__ == "__main__":
    main()
