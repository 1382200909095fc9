import fcntl
import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from elkvco.measure import MeasureError

VREFP = 1.35
VREFN = 0.75
TAP_STEP = (VREFP - VREFN) / 32
SOURCE_OHMS = 1000
CLOCK_NS = 20
COUNT_NS = 80
TRACK_NS = 18
RAW_BITS = 11

# LARGEST SIMULATOR STEP
# The largest step tried at each corner that keeps every code of the convergence check within one
# raw code of a 5 ps run (doc/simulation.rst).
STEP_PS = {"tt": 40, "ss": 40, "ff": 30}

# SAMPLER TRANSFER
# The previous conversion leaves its held value on the tail gate, so a run starts from it.
HOLD_GAIN = 0.7
HOLD_OFFSET = 0.125

# CAPTURE
# The bench's last CLK high phase is cut to 2.5 ns, so the logic reads the latched code 2.5 ns
# after the count ends instead of 10 ns. The latches and the counter gate have settled by then,
# and the shorter run saves 7% of every conversion.
CAPTURE_NS = 2.5

# POWER WINDOW
# One whole cycle that leaves out the first steps of the uic start.
POWER_FROM_NS = 1.0
POWER_NS = 100.0


def tap_voltage(k):
    return VREFN + k * TAP_STEP


def held_voltage(vin):
    return HOLD_GAIN * vin + HOLD_OFFSET


@dataclass
class Conversion:
    """One conversion from the end of the previous count through the whole track.

    `before` is the input of the previous conversion when it differs (a step); the source moves
    to `vin` at the start of the track. `previous_tap` is the tap held before this one, when the
    calibration has just moved on to `tap`.
    """
    name: str
    vin: float = VREFN
    tap: int = -1
    before: float = None
    power: bool = False
    step_ps: int = None
    stretch_ns: float = 0.0
    previous_tap: int = None
    options: str = ""

    @property
    def previous_input(self):
        if self.previous_tap is not None:
            return tap_voltage(self.previous_tap)
        return self.vin if self.before is None else self.before


def midpoint(k):
    return Conversion(f"mid{k:02d}", vin=tap_voltage(k + 0.5))


def tap(k):
    return Conversion(f"tap{k:02d}", vin=tap_voltage(k), tap=k)


def tap_change(k):
    return Conversion(f"tap{k - 1:02d}to{k:02d}", vin=tap_voltage(k), tap=k, previous_tap=k - 1)


def step(name, before, after):
    return Conversion(name, vin=after, before=before)


def steady(name, vin, power=False):
    return Conversion(name, vin=vin, power=power)


# DECK TEXT

def bus(prefix, count):
    return [f"{prefix}{i}" for i in range(count)]


def wrap(words, width=100):
    lines, line = [], ""
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines)


def vector(names):
    """An XSPICE vector port, as words."""
    return ["[" + names[0]] + names[1:-1] + [names[-1] + "]"]


LOGIC_OUTPUTS = ("phis_req", "count_enable", "count_clear")

CORE_PORTS = (["vin", "vrefp", "vrefn", "phis_req", "count_enable", "count_clear", "cal"]
              + bus("sel", 33) + bus("fq", 8) + bus("ca", 7) + bus("cb", 7) + ["vdd", "0"])


def _surroundings(c, header, netlist, root):
    """Models, cells, supply, reference, input and calibration controls, alike in both passes."""
    vdd = "{vdd}"
    if c.before is None:
        source = f"vsrc vsrc 0 {c.vin:.6f}"
    else:
        source = f"vsrc vsrc 0 pwl(0 {c.before:.6f} 0.2n {c.before:.6f} 0.3n {c.vin:.6f})"
    selects = []
    for k in range(33):
        if c.previous_tap is not None and k == c.previous_tap:
            selects.append(f"vsel{k} sel{k} 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0)")
        elif c.previous_tap is not None and k == c.tap:
            selects.append(f"vsel{k} sel{k} 0 pwl(0 0 0.3n 0 0.4n {vdd})")
        else:
            selects.append(f"vsel{k} sel{k} 0 {vdd if k == c.tap else 0}")
    return f""".include {header}
.include {netlist}
.include {root}/spice/elkvco_core.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrefp vrefp_source 0 {VREFP}
rrefp vrefp_source vrefp 1
vrefn vrefn_source 0 {VREFN}
rrefn vrefn_source vrefn 1

* INPUT THROUGH THE SOURCE RESISTANCE
{source}
rsource vsrc vin {SOURCE_OHMS}

* CALIBRATION CONTROLS
vcal cal 0 {vdd if c.tap >= 0 else 0}
{chr(10).join(selects)}
xcore {wrap(CORE_PORTS)} elkvco_core"""


# STATIC BOOST OF A SELECTED TAP SWITCH
# Gate less tap at taps 0, 16 and 32 after 375 ns selected (input_boost deck).
TAP_BOOST = {
    "tt": (1.326, 1.494, 1.610),
    "ss": (1.489, 1.567, 1.511),
    "ff": (1.134, 1.268, 1.450),
}


def tap_boost(k, corner):
    if corner not in TAP_BOOST:
        raise MeasureError(f"no tap boost for corner {corner!r}")
    low, middle, high = TAP_BOOST[corner]
    if k <= 16:
        return low + (middle - low) * k / 16
    return middle + (high - middle) * (k - 16) / 16


def start_state(c, corner):
    """Nodes that the operating-point pass holds at the state that the previous conversion left.

    The sampler holds and the ring is reset, as at the end of a count. The hold node floats there,
    so it starts at the previous held value, and the static boost of the tap held before floats
    at its own level.
    """
    state = {
        "xcore.trk_vin": "0",
        "xcore.trk_cal": "0",
        "xcore.bp": "0",
        "xcore.hold": f"{held_voltage(c.previous_input):.6f}",
    }
    held_tap = c.previous_tap if c.previous_tap is not None else c.tap
    if held_tap >= 0:
        boosted = tap_voltage(held_tap) + tap_boost(held_tap, corner)
        for node in ("gate", "top"):
            state[f"xcore.xref.x{held_tap + 1}.{node}"] = f"{boosted:.6f}"
    return state


def operating_point_deck(c, header, netlist, root, corner):
    vdd = "{vdd}"
    held = "\n".join(f"vstart{i} {node} 0 {value}"
                     for i, (node, value) in enumerate(start_state(c, corner).items()))
    return f"""operating point {c.name}
{_surroundings(c, header, netlist, root)}

* LOGIC AT ITS RESET LEVELS
vphis phis_req 0 {vdd}
venable count_enable 0 {vdd}
vclear count_clear 0 {vdd}

* STATE LEFT BY THE PREVIOUS CONVERSION
{held}

.control
set num_threads=1
set width=1000
op
print all > op.txt
.endc
.end
"""


def stop_ns(c):
    return TRACK_NS + COUNT_NS + c.stretch_ns + CAPTURE_NS + 0.6


def transient_deck(c, step_ps, header, netlist, root, initial, probe=None):
    """The judged run: no source on any node of the converter, every node starting from `initial`.

    `probe` is a list of nets to save and of control lines to run after the transient.
    """
    vdd = "{vdd}"
    stop = stop_ns(c)
    read = stop - 0.1
    analog_in = ["clk", "rst_n"] + bus("fq", 8) + bus("ca", 7) + bus("cb", 7)
    digital_in = [f"{name}_d" for name in analog_in]
    from_logic = ["raw_valid_d"] + [f"raw{i}_d" for i in reversed(range(RAW_BITS))] + [
        "count_clear_d", "count_enable_d", "phis_req_d"]
    logic_out = ["phis_req", "count_enable", "count_clear"] + bus("raw", RAW_BITS) + ["raw_valid"]
    # An .ic on a node that a dac_bridge drives aborts the transient ("out of memory"), so the logic's
    # outputs start low and rise as the logic leaves reset, like the end of a count.
    ic_lines = "\n".join(f".ic v({node})={value:.8g}" for node, value in initial.items()
                         if node not in LOGIC_OUTPUTS)
    probe_nets, probe_lines = probe or ([], [])
    saved = ["vdd"] + bus("raw", RAW_BITS) + ["raw_valid", "v(xcore.hold)"] + [f"v({n})" for n in probe_nets]
    if c.power:
        saved.append("i(vdd)")

    power_lines = ""
    if c.power:
        power_lines = (f"meas tran supply avg i(vdd) from={POWER_FROM_NS}n to={POWER_FROM_NS + POWER_NS}n\n"
                       "echo \"result_supply = $&supply\"\n")
    return f"""conversion {c.name}
{_surroundings(c, header, netlist, root)}

* CLOCK AND RESET
vclk clk 0 pwl({wrap(clock_edges(c))})
vrst rst_n 0 pwl(0 0 0.4n 0 0.5n {vdd})

* LOGIC
.model to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
.model logic d_cosim simulation="ivlng" sim_args=["logic_model"] delay=10p
ain {wrap(vector(analog_in))}
+ {wrap(vector(digital_in))} to_logic
alogic {wrap(vector(list(reversed(digital_in))))}
+ {wrap(vector(from_logic))} logic
aout {wrap(vector([f"{name}_d" for name in logic_out]))}
+ {wrap(vector(logic_out))} from_logic

* START
{ic_lines}
* KLU gave the same raw code as Sparse at the top of the range, about 1.3 times faster
.options klu {c.options}

.control
set num_threads=1
save {wrap(saved).replace(chr(10) + '+', chr(10) + 'save')}
tran {step_ps}p {stop:.3f}n 0 {step_ps}p uic
meas tran held find v(xcore.hold) at={TRACK_NS + 5:.3f}n
meas tran valid find v(raw_valid) at={read:.3f}n
{chr(10).join(f'meas tran bit{i} find v(raw{i}) at={read:.3f}n' for i in range(RAW_BITS))}
echo "result_valid = $&valid"
{chr(10).join(f'echo "result_bit{i} = $&bit{i}"' for i in range(RAW_BITS))}
echo "result_held = $&held"
{power_lines}{''.join(line + chr(10) for line in probe_lines)}rusage time
.endc
.end
"""


def clock_edges(c):
    """CLK from the release edge to the capture edge; the last count period is longer by stretch_ns."""
    rises = [TRACK_NS + CLOCK_NS * m for m in range(4)]
    rises.append(TRACK_NS + COUNT_NS + c.stretch_ns)
    points = ["0", "0"]
    for index, rise in enumerate(rises):
        high_ns = CAPTURE_NS if index == len(rises) - 1 else CLOCK_NS / 2
        points += [f"{rise - 0.1:.4f}n", "0", f"{rise + 0.1:.4f}n", "{vdd}",
                   f"{rise + high_ns - 0.1:.4f}n", "{vdd}", f"{rise + high_ns + 0.1:.4f}n", "0"]
    return points


# READING THE RUNS

def read_operating_point(text, instance="xcore"):
    """Node voltages of `print all`, supplies and sources included, since uic starts every other node at zero."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and "#branch" not in words[0]:
            name = words[0][2:-1] if words[0].startswith("v(") else words[0]
            try:
                values[name] = float(words[2])
            except ValueError:
                raise MeasureError(f"operating point: unreadable line {line.strip()!r}") from None
    if not any(name.startswith(instance + ".") for name in values):
        raise MeasureError(f"operating point: no node voltages of {instance}")
    return values


RESULT = re.compile(r"^result_(\w+) = (\S+)\s*$")
CPU = re.compile(r"^Total analysis time \(seconds\) = (\S+)")


def read_results(text, vdd, power=False):
    """Raw code, held value and, for a power run, supply power from a transient's log."""
    values = {}
    for line in text.splitlines():
        line = line.strip()
        match = RESULT.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"unreadable result line {line!r}") from None
        match = CPU.match(line)
        if match:
            values["cpu_s"] = float(match.group(1))
    bits = [f"bit{i}" for i in range(RAW_BITS)]
    missing = [name for name in bits + ["valid", "held"] if name not in values]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} in the log")
    levels = [values[name] / vdd for name in bits + ["valid"]]
    if any(0.1 < level < 0.9 for level in levels):
        raise MeasureError("a logic output is not at a rail at the capture")
    if values["valid"] / vdd < 0.5:
        raise MeasureError("raw_valid not set at the capture")
    values["raw"] = sum(1 << i for i in range(RAW_BITS) if values[f"bit{i}"] / vdd > 0.5)
    if power:
        if "supply" not in values:
            raise MeasureError("no supply current")
        values["power_mw"] = -values["supply"] * vdd * 1000
    return values


# RUNNING

# same compatibility settings as the signoff decks, which the kit's models need
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def slot(root):
    """Hold one of cpu_count lock files under build/, so that every bench of a run shares the cores.

    Each conversion needs about 0.85 GB, and signoff runs all benches and corners at once.
    """
    slots = Path(root) / "build" / "ngspice_slots"
    slots.mkdir(parents=True, exist_ok=True)
    while True:
        for index in range(os.cpu_count()):
            handle = open(slots / f"{index}.lock", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                return handle
            except OSError:
                handle.close()
        time.sleep(0.5)


def run_ngspice(folder, deck_name, text, timeout_s):
    (folder / deck_name).write_text(text)
    log_name = deck_name.replace(".sp", ".log")
    with open(folder / log_name, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=timeout_s)
    return result.returncode, (folder / log_name).read_text(errors="replace")


def run_one(c, folder, step_ps, header, netlist, root, timeout_s, probe=None):
    lock = slot(root)
    try:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        # ngspice lowers the case of a .model line, so the compiled logic is reached through a link
        # with a lower-case name in the run folder
        link = folder / "logic_model"
        if not link.exists():
            link.symlink_to(Path(root) / "build" / "rtl" / "elkvco_cosim")
        wall = time.time()

        run_ngspice(folder, "op.sp", operating_point_deck(c, header, netlist, root, os.environ["SIGNOFF_CORNER"]),
                 timeout_s)
        if not (folder / "op.txt").exists():
            raise MeasureError(f"{c.name}: no operating point (see {folder}/op.log)")
        initial = read_operating_point((folder / "op.txt").read_text())

        deck = transient_deck(c, c.step_ps or step_ps, header, netlist, root, initial, probe)
        code, log = run_ngspice(folder, "run.sp", deck, timeout_s)
        if code != 0:
            raise MeasureError(f"{c.name}: ngspice failed (see {folder}/run.log)")
        try:
            values = read_results(log, float(os.environ["SIGNOFF_VDD"]), c.power)
        except MeasureError as error:
            raise MeasureError(f"{c.name}: {error} (see {folder}/run.log)") from None
        values["seconds"] = time.time() - wall
        values["log"] = log
        return values
    finally:
        lock.close()


def corner_step_ps(corner):
    if corner not in STEP_PS:
        raise MeasureError(f"no simulator step chosen for corner {corner!r}")
    return STEP_PS[corner]


def run_all(conversions, folder, step_ps=None, workers=None, timeout_s=3600, probe=None):
    """Run conversions in parallel, one ngspice process and folder each; results in input order.

    Without `step_ps` the conversions run at the step chosen for the corner.
    """
    step_ps = step_ps or corner_step_ps(os.environ["SIGNOFF_CORNER"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    root = str(Path.cwd())
    workers = workers or os.cpu_count()

    def job(item):
        index, conversion = item
        return run_one(conversion, Path(folder) / f"{index:03d}_{conversion.name}", step_ps,
                       header, netlist, root, timeout_s, probe)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(job, enumerate(conversions)))
