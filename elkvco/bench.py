"""One ngspice transient a conversion of the whole converter, with the logic inside through d_cosim."""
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
# largest simulator step; 20 ps matched 10 ps within one raw code at the top of the range (tt)
STEP_PS = 20
# boost capacitor voltage while tracking, as a share of VDD (input_step block deck: 0.958 to 0.982)
BOOST = 0.97


def tap_voltage(k):
    return VREFN + k * TAP_STEP


@dataclass
class Conversion:
    """A conversion from an operating point in track.

    Midpoints start near the end of track. Taps start with the previous tap's value on the hold node
    and select their own tap at 0.2 ns. Steps start in track with the input at `before` and step to
    `vin` at 0.2 ns.
    """
    name: str
    vin: float = VREFN
    tap: int = -1
    before: float = None
    release_ns: float = 2.0
    power: bool = False
    step_ps: int = None
    stretch_ns: float = 0.0


def midpoint(k):
    return Conversion(f"mid{k:02d}", vin=tap_voltage(k + 0.5))


def tap(k):
    return Conversion(f"tap{k:02d}", tap=k, release_ns=16.0)


def step(name, before, after):
    return Conversion(name, vin=after, before=before, release_ns=TRACK_NS)


def steady(name, vin, power=False):
    return Conversion(name, vin=vin, release_ns=TRACK_NS, power=power)


def _bus(prefix, count, high_first=False):
    names = [f"{prefix}{i}" for i in range(count)]
    return list(reversed(names)) if high_first else names


def _wrap(words, width=100):
    lines, line = [], ""
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines)


def _surroundings(c, header, netlist, root, source, selects):
    """Models, cells, supply, reference, input and calibration controls, common to both passes."""
    vdd = "{vdd}"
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
{chr(10).join(selects)}"""


def deck(conversion, step_ps, header, netlist, root, initial=None):
    """The ngspice deck of one conversion.

    Without `initial` it is the operating-point pass: the logic's three controls are held at their
    reset levels by sources, and the calibration bus is pulled to the previous tap. With `initial`
    (node voltages of that pass) it is the transient, started from them with uic, because the
    operating point with the d_cosim bridges in place does not converge.
    """
    c = conversion
    stop_ns = c.release_ns + COUNT_NS + c.stretch_ns + CLOCK_NS / 2 + 0.6
    read_ns = stop_ns - 0.1
    vdd = "{vdd}"

    if c.before is None:
        source = f"vsrc vsrc 0 {c.vin:.6f}"
    else:
        source = f"vsrc vsrc 0 pwl(0 {c.before:.6f} 0.2n {c.before:.6f} 0.3n {c.vin:.6f})"

    selects = []
    for k in range(33):
        if k == c.tap:
            selects.append(f"vsel{k} sel{k} 0 pwl(0 0 0.2n 0 0.35n {vdd})")
        else:
            selects.append(f"vsel{k} sel{k} 0 0")

    core_ports = (["vin", "vrefp", "vrefn", "phis_req", "count_enable", "count_clear", "cal"]
                  + _bus("sel", 33) + _bus("fq", 8) + _bus("ca", 7) + _bus("cb", 7) + ["vdd", "0"])
    analog_in = ["clk", "rst_n"] + _bus("fq", 8) + _bus("ca", 7) + _bus("cb", 7)
    digital_in = [f"{n}_d" for n in analog_in]
    to_logic = list(reversed(digital_in))
    from_logic = ["raw_valid_d"] + [f"raw{i}_d" for i in reversed(range(RAW_BITS))] + [
        "count_clear_d", "count_enable_d", "phis_req_d"]
    logic_out = ["phis_req", "count_enable", "count_clear"] + _bus("raw", RAW_BITS) + ["raw_valid"]
    dac_in = [f"{n}_d" for n in logic_out]

    if initial is None:
        return operating_point_deck(c, header, netlist, root, source, selects, core_ports)
    ic_lines = "\n".join(f".ic v({node})={value:.8g}" for node, value in initial.items())

    power_lines = ""
    if c.power:
        power_lines = ("meas tran supply avg i(vdd) from=0 to=100n\n"
                       "echo \"result_supply = $&supply\"\n")
    return f"""conversion {c.name}
{_surroundings(c, header, netlist, root, source, selects)}

* CLOCK AND RESET
vclk clk 0 pwl({_wrap(clock_edges(c))})
vrst rst_n 0 pwl(0 0 0.4n 0 0.5n {vdd})

* LOGIC
.model to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
.model logic d_cosim simulation="ivlng" sim_args=["logic_model"] delay=10p
ain {_wrap(['[' + analog_in[0]] + analog_in[1:-1] + [analog_in[-1] + ']'])}
+ {_wrap(['[' + digital_in[0]] + digital_in[1:-1] + [digital_in[-1] + ']'])} to_logic
alogic {_wrap(['[' + to_logic[0]] + to_logic[1:-1] + [to_logic[-1] + ']'])}
+ {_wrap(['[' + from_logic[0]] + from_logic[1:-1] + [from_logic[-1] + ']'])} logic
aout {_wrap(['[' + dac_in[0]] + dac_in[1:-1] + [dac_in[-1] + ']'])}
+ {_wrap(['[' + logic_out[0]] + logic_out[1:-1] + [logic_out[-1] + ']'])} from_logic

* CONVERTER
xcore {_wrap(core_ports)} elkvco_core
{ic_lines}
* KLU gave the same raw code as Sparse at the top of the range, about 1.3 times faster
.options klu

.control
set num_threads=1
save vdd {' '.join(_bus('raw', RAW_BITS))} raw_valid v(xcore.hold){' i(vdd)' if c.power else ''}
tran {step_ps}p {stop_ns:.3f}n 0 {step_ps}p uic
meas tran held find v(xcore.hold) at={c.release_ns + 5:.3f}n
meas tran valid find v(raw_valid) at={read_ns:.3f}n
{chr(10).join(f'meas tran bit{i} find v(raw{i}) at={read_ns:.3f}n' for i in range(RAW_BITS))}
echo "result_valid = $&valid"
{chr(10).join(f'echo "result_bit{i} = $&bit{i}"' for i in range(RAW_BITS))}
echo "result_held = $&held"
{power_lines}.endc
.end
"""


def clock_edges(conversion):
    """CLK from the release edge to the capture edge; the last count period is longer by stretch_ns."""
    rises = [conversion.release_ns + CLOCK_NS * m for m in range(4)]
    rises.append(conversion.release_ns + COUNT_NS + conversion.stretch_ns)
    points = ["0", "0"]
    for rise in rises:
        points += [f"{rise - 0.1:.4f}n", "0", f"{rise + 0.1:.4f}n", "{vdd}",
                   f"{rise + CLOCK_NS / 2 - 0.1:.4f}n", "{vdd}", f"{rise + CLOCK_NS / 2 + 0.1:.4f}n", "0"]
    return points


def operating_point_deck(c, header, netlist, root, source, selects, core_ports):
    bus = ""
    if c.tap >= 0:
        bus = f"vbus bus_source 0 {tap_voltage(max(c.tap - 1, 0)):.6f}\nrbus bus_source xcore.cal_bus 100"
    # The tracking switch's boost capacitor has no DC path, so a source holds it at its charged value;
    # the transient starts from this state without the source.
    switch = "x2" if c.tap >= 0 else "x1"
    boost = f"vboost xcore.xsamp.{switch}.top xcore.xsamp.{switch}.bottom {{{BOOST:.2f}*vdd}}"
    vdd = "{vdd}"
    return f"""operating point {c.name}
{_surroundings(c, header, netlist, root, source, selects)}
vphis phis_req 0 {vdd}
venable count_enable 0 {vdd}
vclear count_clear 0 {vdd}
{bus}
{boost}
xcore {_wrap(core_ports)} elkvco_core
.control
set num_threads=1
set width=1000
op
print all > op.txt
.endc
.end
"""


# nodes of the operating-point pass alone
PASS_ONLY = re.compile(r"^bus_source$")


def read_operating_point(path):
    """Node voltages from `print all`, supplies and sources included, since uic starts every other node at zero."""
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and "#branch" not in words[0]:
            name = words[0][2:-1] if words[0].startswith("v(") else words[0]
            if not PASS_ONLY.match(name):
                values[name] = float(words[2])
    if not any(name.startswith("xcore.") for name in values):
        raise MeasureError(f"{path}: no node voltages of the converter")
    return values


# same compatibility settings as the signoff decks, which the kit's models need
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

RESULT = re.compile(r"^result_(\w+) = (\S+)\s*$")


def _slot(root):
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


def run_one(conversion, folder, step_ps, header, netlist, root, timeout_s):
    slot = _slot(root)
    try:
        return _run_one(conversion, folder, step_ps, header, netlist, root, timeout_s)
    finally:
        slot.close()


def _run_one(conversion, folder, step_ps, header, netlist, root, timeout_s):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    # ngspice lowers the case of the .model line, so the compiled logic is reached by a link whose
    # name is lower case, in the run folder
    link = folder / "logic_model"
    if not link.exists():
        link.symlink_to(Path(root) / "build" / "rtl" / "elkvco_cosim")
    wall = time.time()
    (folder / "op.sp").write_text(deck(conversion, step_ps, header, netlist, root))
    with open(folder / "op.log", "w") as log:
        subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                       timeout=timeout_s)
    if not (folder / "op.txt").exists():
        raise MeasureError(f"{conversion.name}: no operating point (see {folder}/op.log)")
    initial = read_operating_point(folder / "op.txt")
    (folder / "run.sp").write_text(deck(conversion, conversion.step_ps or step_ps, header, netlist, root, initial))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=timeout_s)
    text = (folder / "run.log").read_text(errors="replace")
    values = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    bits = [f"bit{i}" for i in range(RAW_BITS)]
    if result.returncode != 0 or any(name not in values for name in bits + ["valid", "held"]):
        raise MeasureError(f"{conversion.name}: ngspice failed or printed no code (see {folder}/run.log)")
    vdd = float(os.environ["SIGNOFF_VDD"])
    levels = [values[name] / vdd for name in bits + ["valid"]]
    if any(0.1 < level < 0.9 for level in levels):
        raise MeasureError(f"{conversion.name}: a logic output is not at a rail at the capture")
    if values["valid"] / vdd < 0.5:
        raise MeasureError(f"{conversion.name}: raw_valid not set at the capture")
    values["raw"] = sum(1 << i for i in range(RAW_BITS) if values[f"bit{i}"] / vdd > 0.5)
    if conversion.power:
        if "supply" not in values:
            raise MeasureError(f"{conversion.name}: no supply current")
        values["power_mw"] = -values["supply"] * vdd * 1000
    values["seconds"] = time.time() - wall
    return values


def run_all(conversions, folder, step_ps, workers=None, timeout_s=3600):
    """Run conversions in parallel, one ngspice process and folder each; results in input order."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    root = str(Path.cwd())
    workers = workers or os.cpu_count()

    def job(item):
        index, conversion = item
        return run_one(conversion, Path(folder) / f"{index:03d}_{conversion.name}", step_ps,
                       header, netlist, root, timeout_s)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(job, enumerate(conversions)))
