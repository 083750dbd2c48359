"""Magic's flat extraction with the parallel fingers of each transistor joined into one instance.

Fingers join when they share model, length, finger width, gate, bulk and the pair of nets on
their diffusions. Each junction area and perimeter goes to the terminal whose net it sits on,
whichever way round Magic listed the finger. The subcircuit takes the schematic's port order.

A joined device is written as its finger with m and mult both set to the finger count, not
as one nf device of the whole width. The kit's models scale the process corner's threshold
shift with 1/w of the instance, so an nf device takes the corner of a device as wide as all
its fingers: the 5 um fingers of the OTA's sinks carried 1.7% more current at ss_cold and
1.4% less at ff_cold than single fingers, and the held output common mode moved by 5 mV.
mult gives the mismatch term the whole area, so the one draw that m copies share has the
spread of the whole device, as it has for nf.
"""

import sys
from pathlib import Path


class NetlistError(Exception):
    """An extraction or schematic line that cannot be read."""


JUNCTIONS = ("ad", "as", "pd", "ps")


def logical_lines(path):
    """Lines with their continuations joined, comments and blank lines left out."""
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def schematic_ports(path, cell):
    for number, line in logical_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            return words[2:]
    raise NetlistError(f"{path}: no .subckt {cell}")


def parameters(words, where):
    values = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"{where}: {word!r} is not a parameter")
        values[name.lower()] = spice_number(value, where)
    return values


SCALES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


def spice_number(text, where):
    lowered = text.lower()
    for suffix, scale in SCALES.items():
        if lowered.endswith(suffix):
            lowered, factor = lowered[:-len(suffix)], scale
            break
    else:
        factor = 1.0
    try:
        return float(lowered) * factor
    except ValueError:
        raise NetlistError(f"{where}: {text!r} is not a number") from None


def is_transistor(model):
    return "fet" in model


def read_extraction(path):
    """Transistors as dictionaries, and every other element line as it stands."""
    transistors, others = [], []
    for number, line in logical_lines(path):
        where = f"{path}:{number}"
        # trailing comments, such as the **FLOATING that Magic puts after some capacitors
        line = line.partition("$")[0].strip()
        words = line.split()
        kind = words[0][0].upper()
        if words[0].lower() in (".subckt", ".ends", ".end"):
            continue
        if kind == "C":
            if len(words) != 4:
                raise NetlistError(f"{where}: capacitor line {line!r}")
            spice_number(words[3], where)
            others.append(line)
        elif kind == "X":
            model_at = next((index for index, word in enumerate(words) if "=" in word), len(words)) - 1
            if model_at < 2:
                raise NetlistError(f"{where}: device line {line!r}")
            model = words[model_at]
            values = parameters(words[model_at + 1:], where)
            if not is_transistor(model):
                others.append(line)
                continue
            if model_at != 5:
                raise NetlistError(f"{where}: transistor with {model_at - 1} terminals")
            missing = [name for name in ("w", "l") + JUNCTIONS if name not in values]
            if missing:
                raise NetlistError(f"{where}: transistor without {', '.join(missing)}")
            if any(values.get(name, 1) != 1 for name in ("nf", "m", "mult")):
                raise NetlistError(f"{where}: transistor of more than one finger")
            drain, gate, source, bulk = words[1:5]
            transistors.append({"model": model, "drain": drain, "gate": gate, "source": source,
                                "bulk": bulk, **values})
        else:
            raise NetlistError(f"{where}: element {words[0]!r} is not a capacitor or a device")
    if not transistors and not others:
        raise NetlistError(f"{path}: no devices")
    return transistors, others


def join(transistors):
    """One instance for each set of parallel fingers, sorted by its nets and sizes.

    Magic lists devices and capacitors in an order that changes from one extraction of the
    same layout to the next, and the simulator's path through a hard start follows the order,
    so both are sorted to make the netlist the same for the same layout.
    """
    groups = {}
    for finger in transistors:
        key = (finger["model"], finger["l"], finger["w"], finger["gate"], finger["bulk"],
               frozenset((finger["drain"], finger["source"])))
        if key not in groups:
            drain, source = sorted((finger["drain"], finger["source"]))
            groups[key] = {**finger, "drain": drain, "source": source, "fingers": 0,
                           **{name: 0.0 for name in JUNCTIONS}}
        device = groups[key]
        device["fingers"] += 1
        if finger["drain"] == device["drain"]:
            device["ad"] += finger["ad"]
            device["pd"] += finger["pd"]
            device["as"] += finger["as"]
            device["ps"] += finger["ps"]
        else:
            device["ad"] += finger["as"]
            device["pd"] += finger["ps"]
            device["as"] += finger["ad"]
            device["ps"] += finger["pd"]
    return sorted(groups.values(), key=lambda device: (device["model"], device["drain"], device["gate"],
                                                       device["source"], device["bulk"], device["l"], device["w"]))


def canonical(others):
    """Capacitors renumbered with their two nets in order, after the other devices as Magic
    named them, each group sorted."""
    devices, capacitors = [], []
    for line in others:
        words = line.split()
        if words[0][0].upper() == "C":
            capacitors.append(sorted(words[1:3]) + [words[3]])
        else:
            devices.append(line)
    devices.sort(key=lambda line: (line.split()[1:], line.split()[0]))
    capacitors.sort()
    return devices + [f"Cw{index} {first} {second} {value}"
                      for index, (first, second, value) in enumerate(capacitors)]


def number(value):
    return f"{value:.6g}"


# Magic's name for substrate that no tap in the cell reaches
UNTIED_SUBSTRATE = "VSUBS"
GROUND = "vss"


def tie_substrate(lines, ports):
    """A cell with no substrate tap (the capacitor array) sits on the chip's substrate, which is
    its vss; left as its own node, the substrate floats at DC and the operating point is singular."""
    if GROUND not in ports:
        raise NetlistError(f"the substrate has no {GROUND} port to tie to")
    tied = []
    for line in lines:
        words = [GROUND if word == UNTIED_SUBSTRATE else word for word in line.split()]
        if not (words[0][0].upper() == "C" and words[1] == words[2]):
            tied.append(" ".join(words))
    return tied


def write(path, cell, ports, devices, others):
    if any(UNTIED_SUBSTRATE in line.split() for line in others):
        others = tie_substrate(others, ports)
    nets = {word for line in others for word in line.split()[1:3]}
    for device in devices:
        nets.update((device["drain"], device["gate"], device["source"], device["bulk"]))
    absent = [port for port in ports if port not in nets]
    if absent:
        raise NetlistError(f"ports {', '.join(absent)} are on no extracted device or capacitor")

    lines = [f"* {cell}: Magic's flat extraction with parallel fingers joined by flow/join_fingers.py",
             f".subckt {cell} {' '.join(ports)}"]
    for index, device in enumerate(devices):
        count = device["fingers"]
        lines.append(f"XM{index} {device['drain']} {device['gate']} {device['source']} {device['bulk']} "
                     f"{device['model']} w={number(device['w'])} l={number(device['l'])} m={count} mult={count} "
                     + " ".join(f"{name}={number(device[name] / count)}" for name in JUNCTIONS))
    lines += canonical(others)
    lines.append(f".ends {cell}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: join_fingers.py SCHEMATIC MAGIC_NETLIST OUTPUT")
    schematic, extraction, output = argv[1:]
    cell = Path(output).stem
    try:
        ports = schematic_ports(schematic, cell)
        transistors, others = read_extraction(extraction)
        devices = join(transistors)
        write(output, cell, ports, devices, others)
    except (NetlistError, OSError) as error:
        Path(output).unlink(missing_ok=True)
        raise SystemExit(f"join_fingers: {error}")
    print(f"{cell}: {len(transistors)} fingers joined into {len(devices)} transistors, "
          f"{len(others)} other elements")


if __name__ == "__main__":
    main(sys.argv)
