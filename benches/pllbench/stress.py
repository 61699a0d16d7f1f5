"""Terminal voltages of thin-oxide devices"""

import itertools
import re

import numpy

LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = ("d", "g", "s", "b")
GROUND = ("0", "gnd")


class StressError(ValueError):
    pass


def subcircuits(text):
    """Each .subckt of a netlist as (ports, instances), where an instance is (name, nodes, model)."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw.strip(), maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError("the netlist begins with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found, current = {}, None
    for line in lines:
        words = re.sub(r"\s*=\s*", "=", line).split()
        first = words[0].lower()
        if first == ".subckt":
            if current is not None:
                raise StressError(f"subcircuit {current} has no .ends before {words[1]}")
            if len(words) < 2:
                raise StressError("a .subckt line has no name")
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            found[current] = (ports, [])
        elif first == ".ends":
            if current is None:
                raise StressError(".ends without .subckt")
            current = None
        elif current is not None and first.startswith("x"):
            plain = [word.lower() for word in words[1:] if "=" not in word]
            if not plain:
                raise StressError(f"instance {words[0]} has no model")
            found[current][1].append((first, plain[:-1], plain[-1]))
    if current is not None:
        raise StressError(f"subcircuit {current} has no .ends")
    return found


def lv_devices(text, instances):
    """The thin-oxide devices under the given instances, each as (path, {terminal: node}).

    instances maps a top-level instance name to (cell, nodes on its ports). Nodes come back as ngspice
    names it can save (xdut.net), or a ground name."""
    circuits = subcircuits(text)
    devices = []

    def walk(cell, path, binding, depth):
        if depth > 20:
            raise StressError(f"{path} nests too deep")
        if cell not in circuits:
            raise StressError(f"the netlist has no subcircuit {cell}")
        ports, elements = circuits[cell]
        for name, nodes, model in elements:
            here = [binding.get(node, node if node in GROUND else f"{path}.{node}") for node in nodes]
            if model in LV_MODELS:
                if len(here) != 4:
                    raise StressError(f"{path}.{name} has {len(here)} terminals, not 4")
                devices.append((f"{path}.{name}", dict(zip(TERMINALS, here))))
            elif model in circuits:
                inner = circuits[model][0]
                if len(inner) != len(here):
                    raise StressError(f"{path}.{name} gives {len(here)} nodes to {model}, which has {len(inner)} ports")
                walk(model, f"{path}.{name}", dict(zip(inner, here)), depth + 1)

    for instance, (cell, nodes) in instances.items():
        cell = cell.lower()
        if cell not in circuits:
            raise StressError(f"the netlist has no subcircuit {cell}")
        ports = circuits[cell][0]
        if len(ports) != len(nodes):
            raise StressError(f"{instance} gives {len(nodes)} nodes to {cell}, which has {len(ports)} ports")
        walk(cell, instance.lower(), {port: node.lower() for port, node in zip(ports, nodes)}, 0)
    if not devices:
        raise StressError("no thin-oxide device under " + ", ".join(instances))
    return devices


def nodes_to_save(devices):
    """Every terminal node, once, without ground."""
    return sorted({node for _, terminals in devices for node in terminals.values() if node not in GROUND})


def worst_stress(devices, table):
    """The largest voltage between two terminals of any device over a run: (volts, device, pair, time).

    table maps each node to its waveform and holds "time". A missing node or a value that is not finite raises."""
    if "time" not in table:
        raise StressError("the table has no time")
    time = numpy.asarray(table["time"], dtype=float)
    if time.size == 0:
        raise StressError("the table is empty")
    zero = numpy.zeros_like(time)

    def wave(node):
        if node in GROUND:
            return zero
        if node not in table:
            raise StressError(f"node {node} is not in the table")
        values = numpy.asarray(table[node], dtype=float)
        if values.shape != time.shape or not numpy.all(numpy.isfinite(values)):
            raise StressError(f"node {node} is not a finite waveform over the run")
        return values

    worst = None
    for path, terminals in devices:
        for first, second in itertools.combinations(TERMINALS, 2):
            across = numpy.abs(wave(terminals[first]) - wave(terminals[second]))
            index = int(numpy.argmax(across))
            if worst is None or across[index] > worst[0]:
                worst = (float(across[index]), path, f"{first}{second}", float(time[index]))
    if worst is None:
        raise StressError("no device to judge")
    return worst
