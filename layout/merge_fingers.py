"""Turns Magic's flat extraction of a block (the core by default) into the netlist that the benches simulate.

Run as: python3 layout/merge_fingers.py MAGIC.spice SCHEMATIC.spice OUTPUT.spice [CELL]
"""

import math
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
AREA_KEYS = ("ad", "as", "pd", "ps")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([afpnum]?)$")

# the follower's M1 names its own nets: gate on the input, well on t, drain on x
FOLLOWER_NETS = {"ga": ("xa", "ta"), "gb": ("xb", "tb")}

# Internal nets that the benches probe take their names in the schematic's hierarchy as signoff
# writes it for a flat extraction (x1/n becomes x1_n), so that one bench reads the schematic
# and the flat extraction alike: the core's x and t, and in the front end the plates of the
# shunt segments, found from the switches on each gate.
NAMED_CELLS = {
    "core": {"follower": "", "plates": {}},
    "frontend": {"follower": "xcore_", "plates": {"ga": "xata_plate", "gb": "xatb_plate"}},
}
SHUNT = "shunt"

# The sequencer's couplings between its own signal nets go to ground on both nets, which
# keeps each net's capacitance. Its timing at 50 MHz has 5.7 ns of slack, and with the
# couplings kept the whole-channel runs took 2.7 times as long.
LUMPED_CELLS = {"sequencer": ("vss", {"vdd", "vss"})}


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuit(lines, name):
    """Ports and body lines of one .subckt."""
    start = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(start) != 1:
        raise NetlistError(f"expected one .subckt {name}, found {len(start)}")
    head = start[0]
    ends = [i for i in range(head + 1, len(lines)) if lines[i].lower().startswith(".ends")]
    if not ends:
        raise NetlistError(f".subckt {name} has no .ends")
    return lines[head].split()[2:], lines[head + 1:ends[0]]


def parameters(words, line):
    found = OrderedDict()
    for word in words:
        if "=" not in word:
            raise NetlistError(f"unparsed word {word!r} in: {line}")
        key, text = word.split("=", 1)
        found[key.lower()] = text
    return found


def merge(body):
    """Parallel fingers of one device become one instance with ng fingers.

    Fingers merge where they share model, length, finger width, gate, body and the pair of
    drain and source nets, in either order. A finger's areas go to the net they touch.
    Devices with all four terminals on one net carry no current and no charge to another
    node, so they are left out.
    """
    devices = OrderedDict()
    others = []
    for line in body:
        words = line.split()
        if not words[0].upper().startswith("X") or len(words) < 6 or words[5] not in MOS_MODELS:
            others.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        params = parameters(words[6:], line)
        for key in ("w", "l") + AREA_KEYS:
            if key not in params:
                raise NetlistError(f"no {key} in: {line}")
        if params.get("ng", "1") != "1":
            raise NetlistError(f"a finger with ng={params['ng']}: {line}")
        if len({drain, gate, source, bulk}) == 1:
            continue
        key = (model, params["l"], params["w"], gate, bulk, frozenset((drain, source)))
        if key not in devices:
            devices[key] = {"drain": drain, "source": source, "gate": gate, "bulk": bulk, "model": model,
                            "l": params["l"], "finger": value(params["w"]), "ng": 0,
                            "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        device = devices[key]
        device["ng"] += 1
        same = drain == device["drain"]
        device["ad"] += value(params["ad" if same else "as"])
        device["as"] += value(params["as" if same else "ad"])
        device["pd"] += value(params["pd" if same else "ps"])
        device["ps"] += value(params["ps" if same else "pd"])
    merged = list(devices.values())
    for device in merged:
        # The kit's model computes its own areas when as is zero, which would count them twice.
        if device["as"] <= 0 or device["ad"] <= 0:
            raise NetlistError(f"{device['model']} on gate {device['gate']} has no drain or source area")
    return merged, others


def follower_names(devices, ports, prefix=""):
    """Names for x and t of each half, from its M1."""
    names = {}
    for gate, (x_name, t_name) in FOLLOWER_NETS.items():
        x_name, t_name = prefix + x_name, prefix + t_name
        found = [d for d in devices if d["model"] == "sg13_lv_pmos" and d["gate"] == gate
                 and d["bulk"] in (d["drain"], d["source"])]
        if len(found) != 1:
            raise NetlistError(f"expected one PMOS on {gate} with its well on its source, found {len(found)}")
        device = found[0]
        t_net = device["bulk"]
        x_net = device["drain"] if device["source"] == t_net else device["source"]
        for net, name in ((x_net, x_name), (t_net, t_name)):
            if net in ports:
                raise NetlistError(f"{name} of the follower on {gate} is the port {net}")
            names[net] = name
    return names


def plate_names(devices, ports, plates):
    """Names for the shunt segments' plates: the far side of each switch from its gate."""
    names = {}
    for gate, stem in plates.items():
        found = sorted({d["source"] if d["drain"] == gate else d["drain"] for d in devices
                        if d["model"] == "sg13_lv_nmos" and d["gate"] == SHUNT and gate in (d["drain"], d["source"])})
        if not found:
            raise NetlistError(f"no shunt switch on {gate}")
        for index, net in enumerate(found, 1):
            if net in ports or net in names:
                raise NetlistError(f"the plate {stem}{index} on {gate} is the net {net}, which is taken")
            names[net] = f"{stem}{index}"
    return names


def rename(line, names):
    words = line.split()
    return " ".join(names.get(word, word) for word in words)


def capacitors_in_order(lines):
    """The capacitors, each with its nets in name order, sorted and numbered afresh.

    Magic writes the coupling capacitors in an order, and with their nets in an order, that
    change from one extraction to the next. ngspice's time steps depend on the element order,
    so a netlist that changes between builds of the same layout gives runs that differ.
    """
    found = []
    for line in lines:
        words = line.split()
        if len(words) != 4:
            raise NetlistError(f"a capacitor with other than two nets and a value: {line}")
        first, second = sorted(words[1:3])
        found.append((first, second, words[3]))
    return [f"C{index} {first} {second} {text}" for index, (first, second, text) in enumerate(sorted(found))]


def lumped(lines, quiet, ground, wired):
    """Capacitors between two nets that are not in quiet become capacitors to ground on each
    net, one a net, summed. Metal that no device or port touches (the flow's fill) has no DC
    path, so its capacitors are left out."""
    per_net = {}
    kept = []
    for line in lines:
        words = line.split()
        if len(words) != 4:
            raise NetlistError(f"a capacitor with other than two nets and a value: {line}")
        first, second = words[1:3]
        if first not in wired or second not in wired:
            continue
        if first in quiet or second in quiet:
            kept.append(line)
            continue
        for net in (first, second):
            per_net.setdefault(net, []).append(value(words[3]))
    # fsum is exact before its one rounding, so the total does not hang on the order in which
    # Magic wrote the couplings, and every build of a layout prints the same figure
    return kept + [f"C0 {net} {ground} {math.fsum(parts):.6g}" for net, parts in per_net.items()]


def write(magic_path, schematic_path, output_path, cell="core"):
    magic_lines = logical_lines(Path(magic_path).read_text())
    schematic_lines = logical_lines(Path(schematic_path).read_text())
    layout_ports, body = subcircuit(magic_lines, cell)
    ports, _ = subcircuit(schematic_lines, cell)
    if sorted(p.lower() for p in layout_ports) != sorted(p.lower() for p in ports):
        raise NetlistError(f"layout ports {layout_ports} differ from the schematic's {ports}")
    # the flow labels its supplies in capitals
    by_lower = {p.lower(): p for p in ports}
    port_case = {p: by_lower[p.lower()] for p in layout_ports if p != by_lower[p.lower()]}
    body = [rename(line, port_case) for line in body]

    devices, others = merge(body)
    if not devices:
        raise NetlistError("no MOS device in the extraction")
    names = {}
    if cell in NAMED_CELLS:
        names = follower_names(devices, ports, NAMED_CELLS[cell]["follower"])
        names.update(plate_names(devices, ports, NAMED_CELLS[cell]["plates"]))
    taken = {word for line in others for word in line.split()[1:] if "=" not in word} | {
        d[k] for d in devices for k in ("drain", "gate", "source", "bulk")}
    for net, name in names.items():
        if name in taken:
            raise NetlistError(f"the extraction already has a net called {name}")

    out = [
        f"* {cell}, extracted by Magic with capacitance only, parallel fingers merged",
        f"* Generated by layout/merge_fingers.py from Magic's extraction of the layout of {cell}; do not edit.",
        "* The MOS devices keep the kit's own pre_layout = 1.",
        f".subckt {cell} {' '.join(ports)}",
    ]
    for index, device in enumerate(devices):
        terminals = [names.get(device[k], device[k]) for k in ("drain", "gate", "source", "bulk")]
        out.append(
            f"XM{index} {' '.join(terminals)} {device['model']} w={device['finger'] * device['ng']:.6g} "
            f"l={device['l']} ng={device['ng']} ad={device['ad']:.6g} as={device['as']:.6g} "
            f"pd={device['pd']:.6g} ps={device['ps']:.6g}")
    renamed = [rename(line, names) for line in others]
    capacitors = [line for line in renamed if line.upper().startswith("C")]
    out += [line for line in renamed if not line.upper().startswith("C")]
    if cell in LUMPED_CELLS:
        ground, quiet = LUMPED_CELLS[cell]
        wired = set(ports) | {d[k] for d in devices for k in ("drain", "gate", "source", "bulk")}
        capacitors = lumped(capacitors, quiet, ground, wired)
    out += capacitors_in_order(capacitors)
    out.append(".ends")
    Path(output_path).write_text("\n".join(out) + "\n")
    return len(devices)


def main(argv):
    if len(argv) not in (4, 5):
        print("usage: merge_fingers.py MAGIC.spice SCHEMATIC.spice OUTPUT.spice [CELL]", file=sys.stderr)
        return 2
    try:
        count = write(*argv[1:])
    except (NetlistError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    print(f"merge_fingers: {count} MOS devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
