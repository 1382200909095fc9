import fcntl
import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from elkvco import measure
from elkvco.measure import MeasureError
from elkvco.terminals import GROUND, KIT_DEVICE, _instance, read_subckts, scope

VREFP = 1.35
VREFN = 0.75
TAP_STEP = (VREFP - VREFN) / 32
SOURCE_OHMS = 1000
REFERENCE_OHMS = 0.25  # largest reference source impedance that the IP needs
CLOCK_NS = 20
COUNT_NS = 80
TRACK_NS = 18
RAW_BITS = 11

# LARGEST SIMULATOR STEP
# Chosen under the earlier rule, every raw code of the convergence check within one code of a 5 ps
# run; the check on continuous counts (doc/simulation.rst) has not been run at every corner.
STEP_PS = {"tt": 40, "ss": 40, "ff": 30}

# SAMPLER TRANSFER
# Hold node at the end of a count, with 0.75, 1.05 and 1.35 V held. The previous conversion leaves
# this value on the tail gate, so a run starts from it. These levels were taken with the input_step
# deck on a ring whose tail is twice as wide as the landed one (doc/sampler.rst), so they can be a
# few mV off until the deck is run on the landed core.
HELD_AT = (0.75, 1.05, 1.35)
HELD_LEVELS = {
    "tt": (0.64508, 0.84748, 1.06234),
    "ss": (0.64391, 0.84540, 1.05700),
    "ff": (0.64671, 0.85176, 1.07010),
}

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


def held_levels(corner):
    if corner not in HELD_LEVELS:
        raise MeasureError(f"no sampler transfer for corner {corner!r}")
    return HELD_LEVELS[corner]


def held_voltage(vin, corner):
    """Held tail gate for an input, on the parabola through the three measured levels."""
    (x0, x1, x2), (y0, y1, y2) = HELD_AT, held_levels(corner)
    return (y0 * (vin - x1) * (vin - x2) / ((x0 - x1) * (x0 - x2))
            + y1 * (vin - x0) * (vin - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (vin - x0) * (vin - x1) / ((x2 - x0) * (x2 - x1)))


def hold_gain(corner):
    """Mean slope of the sampler's transfer over the input range."""
    low, _, high = held_levels(corner)
    return (high - low) / (HELD_AT[2] - HELD_AT[0])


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
    watch_start: bool = False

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
rrefp vrefp_source vrefp {REFERENCE_OHMS}
vrefn vrefn_source 0 {VREFN}
rrefn vrefn_source vrefn {REFERENCE_OHMS}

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


# BUS LEFT BY THE INPUT SELECT
# The select opens after the sampling switch and its channel charge lands on the floating bus, which
# then stays below the input until the next track. Bus at the end of the count less the input, at
# midpoints 0, 16 and 31, from a conversion started at the previous input (two in a row).
SELECT_STEP_AT = (VREFN + 0.5 * TAP_STEP, VREFN + 16.5 * TAP_STEP, VREFN + 31.5 * TAP_STEP)
SELECT_STEP = {
    "tt": (-0.0268, -0.0298, -0.0324),
    "ss": (-0.0237, -0.0263, -0.0288),
    "ff": (-0.0278, -0.0313, -0.0343),
}


def select_step(vin, corner):
    """Interpolated between the measured inputs and held flat beyond them."""
    if corner not in SELECT_STEP:
        raise MeasureError(f"no select step for corner {corner!r}")
    steps = SELECT_STEP[corner]
    if vin <= SELECT_STEP_AT[0]:
        return steps[0]
    for (v0, v1), (s0, s1) in zip(zip(SELECT_STEP_AT, SELECT_STEP_AT[1:]), zip(steps, steps[1:])):
        if vin <= v1:
            return s0 + (s1 - s0) * (vin - v0) / (v1 - v0)
    return steps[-1]


# Clock driver outputs at their hold levels. They are driven, and holding them helps the operating
# point converge.
HOLD_LEVELS = {"xcore.trk_vin": 0.0, "xcore.trk_cal": 0.0, "xcore.bp": 0.0}


def start_value(node, c, corner):
    """What the previous conversion of the same input leaves on a node that floats in hold, or None.

    The hold node keeps the held value, the bus keeps the input less the select's turn-off step (a
    tap drives it in calibration), and a selected tap switch keeps its static boost.
    """
    if node == "xcore.hold":
        return held_voltage(c.previous_input, corner)
    if node == "xcore.cal_bus":
        if c.previous_tap is None and c.tap < 0:
            return c.previous_input + select_step(c.previous_input, corner)
        return c.previous_input
    held_tap = c.previous_tap if c.previous_tap is not None else c.tap
    if held_tap >= 0 and node in (f"xcore.xref.x{held_tap + 1}.gate", f"xcore.xref.x{held_tap + 1}.top"):
        return tap_voltage(held_tap) + tap_boost(held_tap, corner)
    return None


def start_state(c, corner, floating):
    """Nodes that the operating-point pass holds: the clock levels, and every floating node that has a
    start value. A floating node without one stays where the first pass left it."""
    state = {node: f"{value:.6f}" for node, value in HOLD_LEVELS.items()}
    for node in floating:
        value = start_value(node, c, corner)
        if value is not None:
            state[node] = f"{value:.6f}"
    if "xcore.hold" not in state:
        raise MeasureError(f"{c.name}: the hold node does not float in hold")
    return state


def operating_point_deck(c, header, netlist, root, state, output="op.txt"):
    vdd = "{vdd}"
    held = "\n".join(f"vstart{i} {node} 0 {value}" for i, (node, value) in enumerate(state.items()))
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
print all > {output}
.endc
.end
"""


def stop_ns(c):
    return TRACK_NS + COUNT_NS + c.stretch_ns + CAPTURE_NS + 0.6


def transient_deck(c, step_ps, header, netlist, root, initial, probe=None, watch=()):
    """The judged run: no source on any node of the converter, every node starting from `initial`.

    `probe` is a list of nets to save and of control lines to run after the transient. Each node of
    `watch` is printed 5 ns into the hold, at the end of the count and at the capture, for comparison
    with its start value.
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
    saved += [f"v({n})" for n in watch if n != "xcore.hold"]
    watch_lines = ""
    for index, node in enumerate(watch):
        watch_lines += (f"meas tran watch{index}a find v({node}) at={TRACK_NS + 5:.3f}n\n"
                        f"meas tran watch{index}b find v({node}) at={TRACK_NS + COUNT_NS - 0.1:.3f}n\n"
                        f"meas tran watch{index}c find v({node}) at={read:.3f}n\n"
                        f'echo "watch {node} $&watch{index}a $&watch{index}b $&watch{index}c"\n')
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
{power_lines}{watch_lines}{''.join(line + chr(10) for line in probe_lines)}rusage time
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


# FLOATING NODES
# A channel drives the node on its far side once its gate stands this far past the voltage of the
# driven side (above it for an NMOS, below it for a PMOS). The node's own level is not used, because
# a floating node sits wherever gmin leaves it and can make a switch look on. Below this a 1 um
# device moves a 10 fF node by millivolts over a whole hold.
ON_VOLTS = 0.3

DRIVEN_PORTS = tuple(port for port in CORE_PORTS if port[:2] not in ("fq", "ca", "cb") or port == "cal")


def _element_kind(name, model):
    device = KIT_DEVICE.match(model)
    if device:
        kind = device.group(1)
        if kind.startswith("nfet"):
            return "nfet"
        if kind.startswith("pfet"):
            return "pfet"
        if kind.startswith("res"):
            return "resistor"
        if kind.startswith("cap"):
            return "capacitor"
    raise MeasureError(f"{name}: no rule for a device of model {model}")


def flatten(subckts, cell, nodes, prefix):
    """Every element below an instance of `cell` as (name, kind, nets): nfet and pfet (d, g, s, b),
    resistor, capacitor or source."""
    body, net = scope(subckts, cell, nodes, prefix)
    found = []
    for words in body:
        name = f"{prefix}.{words[0]}"
        letter = words[0][0]
        if letter == "x":
            terminals, model = _instance(words)
            if model in subckts:
                found += flatten(subckts, model, [net(n) for n in terminals], name)
                continue
            kind = _element_kind(name, model)
            count = 4 if kind in ("nfet", "pfet") else 2
            if len(terminals) < count:
                raise MeasureError(f"{name}: {model} needs {count} nodes")
            found.append((name, kind, [net(n) for n in terminals[:count]]))
        elif letter in "rcv" and len(words) >= 3:
            kind = {"r": "resistor", "c": "capacitor", "v": "source"}[letter]
            found.append((name, kind, [net(words[1]), net(words[2])]))
        elif not words[0].startswith("."):
            raise MeasureError(f"{name}: no rule for this element")
    return found


def _passes(name, kind, gate, driven_volts):
    if kind == "nfet":
        return gate - driven_volts > ON_VOLTS
    return driven_volts - gate > ON_VOLTS


def floating_nodes(elements, volts, driven):
    """Nets that no channel, resistor or source ties to a driven net, from an operating point.

    A channel joins its two sides only when its gate is itself driven and stands past the driven
    side by ON_VOLTS. A gate that floats counts as off at any level, because gmin sets that level
    (a selected tap switch's boosted gate sat at 1.30 V at ss, which looked like its weak recharge
    PMOS turned on).
    """
    def level(net):
        if net == GROUND:
            return 0.0
        if net not in volts:
            raise MeasureError(f"no operating point for net {net}")
        return volts[net]

    links = {}
    gated = {}
    for name, kind, nets in elements:
        for net in nets:
            level(net)
            links.setdefault(net, [])
        if kind in ("resistor", "source"):
            links[nets[0]].append((nets[1], None))
            links[nets[1]].append((nets[0], None))
        elif kind in ("nfet", "pfet"):
            drain, gate, source = nets[:3]
            links[drain].append((source, (name, kind, gate)))
            links[source].append((drain, (name, kind, gate)))
            gated.setdefault(gate, []).append((name, kind, drain, source))
    reached = set()
    known = set(driven) | {GROUND}
    todo = [net for net in known if net in links]
    if not todo:
        raise MeasureError("no driven net meets the circuit")
    while todo:
        net = todo.pop()
        if net in reached:
            continue
        reached.add(net)
        known.add(net)
        # a channel gated by this net may now join a net reached before to one that is not
        for name, kind, drain, source in gated.get(net, ()):
            for near, far in ((drain, source), (source, drain)):
                if near in reached and far not in reached and _passes(name, kind, level(net), level(near)):
                    todo.append(far)
        for other, channel in links[net]:
            if other in reached:
                continue
            if channel is None or (channel[2] in known
                                   and _passes(channel[0], channel[1], level(channel[2]), level(net))):
                todo.append(other)
    return sorted(net for net in links if net not in reached and net not in driven)


def converter_elements(netlist, root):
    """Every element of the converter, as the benches instance it."""
    texts = [Path(netlist).read_text(), (Path(root) / "spice" / "elkvco_core.spice").read_text()]
    ports = [port if port != "0" else GROUND for port in CORE_PORTS]
    return flatten(read_subckts(texts), "elkvco_core", ports, "xcore")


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


def read_watch(text):
    """Watched nodes as node -> (5 ns into the hold, end of the count, capture)."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "watch":
            continue
        try:
            if len(words) != 5:
                raise ValueError
            values[words[1]] = tuple(float(word) for word in words[2:])
        except ValueError:
            raise MeasureError(f"unreadable line {line.strip()!r}") from None
    return values


# PHASES AT THE SAMPLING INSTANT

PHASE_NETS = [f"xcore.ph{i}" for i in range(1, 17)] + ["xcore.phibuf", "xcore.rst"]
PHASE_FILE = "phases.txt"


def phase_probe():
    """Nets and control lines that write the ring's phases, PHIBUF and the ring reset to PHASE_FILE."""
    vectors = " ".join(f"v({net})" for net in PHASE_NETS)
    return PHASE_NETS, ["set wr_singlescale", "set wr_vecnames", f"wrdata {PHASE_FILE} {vectors}"]


def read_phases(text):
    """Columns of the phase file as name -> list, time first."""
    lines = text.splitlines()
    if not lines:
        raise MeasureError("empty phase file")
    names = lines[0].split()
    wanted = ["time"] + [f"v({net})" for net in PHASE_NETS]
    if names != wanted:
        raise MeasureError(f"phase file columns {names[:3]}... are not the probe's")
    columns = [[] for _ in names]
    for line in lines[1:]:
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"phase file: unreadable line {line.strip()[:60]!r}")
        try:
            for column, word in zip(columns, words):
                column.append(float(word))
        except ValueError:
            raise MeasureError(f"phase file: unreadable line {line.strip()[:60]!r}") from None
    return dict(zip(["time"] + PHASE_NETS, columns))


def count_at_sampling(columns, vdd):
    """Continuous phase count at the sampling instant, and the spread of the 16 step times.

    The instant is PHIBUF rising through VDD/2 at the end of the count; the steps run from the hold
    to the ring reset that follows.
    """
    times = columns["time"]
    half = [v - vdd / 2 for v in columns["xcore.phibuf"]]
    end = (TRACK_NS + COUNT_NS - 5) * 1e-9
    rises = [t for t in measure.crossings(times, half, True) if t > end]
    if not rises:
        raise MeasureError("PHIBUF does not rise at the end of the count")
    instant = rises[0]
    resets = [t for t in measure.crossings(times, [v - vdd / 2 for v in columns["xcore.rst"]], True)
              if t > instant]
    before = resets[0] if resets else times[-1]
    pairs = [[odd - even for odd, even in zip(columns[f"xcore.ph{2 * k - 1}"], columns[f"xcore.ph{2 * k}"])]
             for k in range(1, 9)]
    steps = measure.ring_steps(times, pairs, TRACK_NS * 1e-9, before)
    return measure.phase_count(steps, instant), measure.step_spread(steps, instant)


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


def settle_start(c, folder, header, netlist, root, corner, elements, timeout_s):
    """Operating point in hold with every node that floats there at its start value.

    The first pass holds nothing, and the nodes that no device drives are read from it. Holding them
    can turn a switch on or off, so the search is repeated on the new operating point until it finds
    no new node with a start value. Returns the node voltages and the floating nodes.
    """
    floating = set()
    state = {node: f"{value:.6f}" for node, value in HOLD_LEVELS.items()}
    for attempt in range(1, 4):
        output = folder / f"op{attempt}.txt"
        if output.exists():
            output.unlink()
        run_ngspice(folder, f"op{attempt}.sp",
                    operating_point_deck(c, header, netlist, root, state, output.name), timeout_s)
        if not output.exists():
            raise MeasureError(f"{c.name}: no operating point (see {folder}/op{attempt}.log)")
        volts = read_operating_point(output.read_text())
        found = set(floating_nodes(elements, volts, DRIVEN_PORTS))
        new = [node for node in found - floating if start_value(node, c, corner) is not None]
        floating |= found
        if attempt > 1 and not new:
            return volts, sorted(floating)
        state = start_state(c, corner, sorted(floating))
    raise MeasureError(f"{c.name}: floating nodes still changing after three operating points")


def run_one(c, folder, step_ps, header, netlist, root, timeout_s, probe=None, elements=None):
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

        corner = os.environ["SIGNOFF_CORNER"]
        elements = elements or converter_elements(netlist, root)
        initial, floating = settle_start(c, folder, header, netlist, root, corner, elements, timeout_s)

        watch = floating if c.watch_start else ()
        deck = transient_deck(c, c.step_ps or step_ps, header, netlist, root, initial, probe, watch)
        code, log = run_ngspice(folder, "run.sp", deck, timeout_s)
        if code != 0:
            raise MeasureError(f"{c.name}: ngspice failed (see {folder}/run.log)")
        try:
            values = read_results(log, float(os.environ["SIGNOFF_VDD"]), c.power)
            if c.watch_start:
                values["watch"] = read_watch(log)
                if set(values["watch"]) != set(floating):
                    raise MeasureError("a floating node was not printed")
        except MeasureError as error:
            raise MeasureError(f"{c.name}: {error} (see {folder}/run.log)") from None
        values["floating"] = floating
        values["start"] = {node: initial[node] for node in floating}
        values["folder"] = folder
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
    elements = converter_elements(netlist, root)

    def job(item):
        index, conversion = item
        return run_one(conversion, Path(folder) / f"{index:03d}_{conversion.name}", step_ps,
                       header, netlist, root, timeout_s, probe, elements)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(job, enumerate(conversions)))
