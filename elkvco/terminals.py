import re
from itertools import combinations

from elkvco.measure import MeasureError

KIT_DEVICE = re.compile(r"^sky130_fd_pr__(\w+)$")
GROUND = "0"


def read_subckts(texts):
    """Subcircuits of SPICE texts as name -> (ports, body lines), continuation lines joined."""
    subckts = {}
    for text in texts:
        lines = []
        for line in text.lower().splitlines():
            line = line.strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            elif line and not line.startswith("*"):
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            if words[0] == ".subckt":
                current = words[1]
                # redefinitions are ignored by ngspice as well
                if current in subckts:
                    current = None
                    continue
                subckts[current] = ([w for w in words[2:] if "=" not in w], [])
            elif words[0] == ".ends":
                current = None
            elif current is not None:
                subckts[current][1].append(words)
    return subckts


def _instance(words):
    """Nodes and model of an X line: the words before the first parameter, the last of them the model."""
    plain = []
    for word in words[1:]:
        if "=" in word:
            break
        plain.append(word)
    if len(plain) < 2:
        raise MeasureError(f"instance {words[0]} has no nodes")
    return plain[:-1], plain[-1]


def scope(subckts, cell, nodes, prefix):
    """Body lines of an instance of `cell`, and the net name of each of its local names."""
    if cell not in subckts:
        raise MeasureError(f"no subcircuit {cell}")
    ports, body = subckts[cell]
    if len(ports) != len(nodes):
        raise MeasureError(f"{prefix}: {cell} has {len(ports)} ports, the instance gives {len(nodes)}")
    mapping = dict(zip(ports, nodes))

    def net(name):
        if name in mapping:
            return mapping[name]
        return GROUND if name == GROUND else f"{prefix}.{name}"

    return body, net


def devices(subckts, cell, nodes, prefix):
    """Every kit device below an instance of `cell` whose ports meet `nodes`, as (name, terminal nets)."""
    body, net = scope(subckts, cell, nodes, prefix)
    found = []
    for words in body:
        if not words[0].startswith("x"):
            continue
        terminals, model = _instance(words)
        name = f"{prefix}.{words[0]}"
        if model in subckts:
            found += devices(subckts, model, [net(n) for n in terminals], name)
        elif KIT_DEVICE.match(model):
            found.append((name, [net(n) for n in terminals]))
        else:
            raise MeasureError(f"{name}: unknown model {model}")
    return found


def pairs(found):
    """Every pair of distinct nets that one device joins, once."""
    seen = set()
    for _, terminals in found:
        for a, b in combinations(sorted(set(terminals)), 2):
            if (a, b) not in seen:
                seen.add((a, b))
                yield a, b


def _vector(net):
    return "0" if net == GROUND else f"v({net})"


def control_lines(found, start_ns):
    """ngspice lines that print the largest difference of every pair after `start_ns`."""
    nets = sorted({n for _, terminals in found for n in terminals} - {GROUND})
    lines = ["let window = time ge " + f"{start_ns}e-9"]
    for a, b in pairs(found):
        lines.append(f"let across = vecmax(abs({_vector(a)} - {_vector(b)}) * window)")
        lines.append(f'echo "terminal_pair {a} {b} $&across"')
    return nets, lines


def worst_pair(text):
    """The pair with the largest difference printed by control_lines, as (volts, net, net)."""
    worst = None
    count = 0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "terminal_pair":
            continue
        if len(words) != 4:
            raise MeasureError(f"unreadable line {line.strip()!r}")
        try:
            volts = float(words[3])
        except ValueError:
            raise MeasureError(f"unreadable line {line.strip()!r}") from None
        count += 1
        if worst is None or volts > worst[0]:
            worst = (volts, words[1], words[2])
    if worst is None:
        raise MeasureError("no terminal pairs in the log")
    return worst, count
